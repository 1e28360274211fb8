* outbuf, spine and coil stand-ins for the outbuf bench's known-answer tests (ideal elements only);
* the stand-in outbuf's output swings to its VDD pin, its edges move dk, dw per volt of VDD,
* and it draws idc from VDD
.param tdly=100p dk=0 dw=0 duty=0.5 trr=40p tff=40p trr54=40p cload=12f cloadn=12f idc=2m amp_out=1
.subckt coil TP TN VSS
L1 TP m1 1n
R1 m1 m2 4.36
L2 m2 TN 1n
Cox1 TP s1 40f
Rsi1 s1 VSS 200
Cox2 TN s2 40f
Rsi2 s2 VSS 200
.ends coil
.subckt spine OUT FAR VSS
R1 OUT FAR 1m
C1 FAR VSS 1f
.ends spine
.subckt outbuf VDD VSS IB2 TP TN OUT
CP TP VSS {cload}
CN TN VSS {cloadn}
ID VDD VSS {idc}
RB VDD IB2 1k
VO pul VSS PULSE(0 {amp_out} {tdly + dk*dvdd} {fin > 3.5e9 ? trr54 : trr} {tff} {duty/fin - ((fin > 3.5e9 ? trr54 : trr) + tff)/2 + dw*dvdd} {1/fin})
BO OUT VSS V=v(VDD)*v(pul)
.ends outbuf
