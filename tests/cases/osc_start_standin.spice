* stand-ins for benches/osc_start.sp's known-answer tests: bias, regulator and tank set by formula
.param ts=0.2u tr=100n amp=0.8 vsg0=0.5 derr=2m vdc=1 ten=1.08u dptf=0
* the regulator: VREG = 1.0 V 2 ns after EN rises (vdc 1: also in the dc point; 0: VREG 0 there)
* the tank: its swing starts ts after EN_LDO (ten, the bench's) and grows linearly to amp over tr, at 3.5 GHz;
* ptf = VREG - vsg0 in the dc point, VREG - (vsg0 + derr) in the transient; pt dptf below ptf there
.subckt bias VDD VSS EN VREF IB1 IB2
Vref VREF VSS 0.9
Rib1 IB1 VSS 1meg
Rib2 IB2 VSS 1meg
.ends bias
.subckt ldo VDD VSS EN VREF VREG
Bl vl VSS V = (time > 0 ? 1.0 : {vdc})*(v(EN) > 0.6)
Rl vl VREG 10
Cl VREG VSS 200p
.ends ldo
.subckt vco VREG VSS VCTRL B0 B1 B2 B3 TP TN VREF SEARCH
Bptf ptf VSS V = v(VREG) - {vsg0} - {derr}*(time > 0)
Bpt pt VSS V = v(ptf) - {dptf}*(time > 0)
Btp tpi VSS V = 0.5 + 0.5*{amp}*min(1, max(0, (time - {ten} - {ts})/{tr}))*sin(2*pi*3.5e9*time)
Btn tni VSS V = 0.5 - 0.5*{amp}*min(1, max(0, (time - {ten} - {ts})/{tr}))*sin(2*pi*3.5e9*time)
Rsp tpi TP 10
Rsn tni TN 10
Rv VCTRL VSS 1meg
Rs SEARCH VSS 1meg
.ends vco
.subckt coil TP TN VSS
.ends coil
.subckt cml_div2 VREG VSS IB1 INP INN CK CKB
Rck CK VSS 1meg
Rckb CKB VSS 1meg
.ends cml_div2
.subckt outbuf VDD VSS IB2 TP TN OUT
Rout OUT VSS 1meg
.ends outbuf
.subckt spine OUT FAR VSS
Rf FAR VSS 1meg
.ends spine
