* cml_div2, clock-gate, retiming-flop and coil stand-ins for the cml_div2 bench's known-answer tests (ideal elements only)
.param dly=100p duty=0.5 skew=10p tr=20p cload=12f cloadn=12f idc=0.8m ratio=2
.subckt coil TP TN VSS
L1 TP m1 1n
R1 m1 m2 4.36
L2 m2 TN 1n
Cox1 TP s1 40f
Rsi1 s1 VSS 200
Cox2 TN s2 40f
Rsi2 s2 VSS 200
.ends coil
.subckt ckgate VREG VSS CK GATE CKG
C1 CK VSS 5f
.ends ckgate
.subckt retime VREG VSS D CK CKB Q QD
C1 CK VSS 2f
C2 CKB VSS 2f
.ends retime
.subckt cml_div2 VREG VSS IB1 INP INN CK CKB
CP INP VSS {cload}
CN INN VSS {cloadn}
ID VREG VSS {idc}
RB VREG IB1 1k
VS s VSS PULSE(-0.5 0.5 {0.5/fin + 50p - tr/2} {tr} {tr} {1/fin - tr} {2/fin})
RS sb VSS 1k
VC CK VSS PULSE(0 {vreg} {0.5/fin + 50p + dly - tr/2} {tr} {tr} {duty*ratio/fin - tr} {ratio/fin})
VB CKB VSS PULSE({vreg} 0 {0.5/fin + 50p + dly + skew - tr/2} {tr} {tr} {duty*ratio/fin - tr} {ratio/fin})
.ends cml_div2
