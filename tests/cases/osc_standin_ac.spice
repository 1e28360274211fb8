* stand-in for the start-up part of the oscillator bench: a plain tank across TP-TN whose loss is rp,
* kit pairs at a fixed bias whose gm the bench reads, and a divider setting the share kp of TN at gp1
.param rp=500 kp=0.5 ctank=1p
.subckt vco VREG VSS VCTRL B0 B1 B2 B3 TP TN VREF SEARCH
* the tail gate's nodes that the benches hold and read: ptf on pt, no offset
Rpt pt VSS 1meg
Rptf ptf pt 1meg
Rsrch SEARCH VSS 1meg
L1 TP TN 2n
C1 TP TN {ctank}
R1 TP TN {rp}
Rg1 TP VSS 1meg
Rg2 TN VSS 1meg
Rk1 TN gp1 {200k*(1 - kp)}
Rk2 gp1 VSS {200k*kp}
Rk3 TP gp2 {200k*(1 - kp)}
Rk4 gp2 VSS {200k*kp}
XMN1 mn1 mn1 VSS VSS sg13_lv_nmos w=10u l=0.13u
Rmn1 VREG mn1 2k
XMP1 mp1 mp1 VREG VREG sg13_lv_pmos w=10u l=0.13u
Rmp1 mp1 VSS 2k
.ends vco
.subckt coil TP TN VSS
.ends coil
.subckt cml_div2 VREG VSS IB1 INP INN CK CKB
Rib IB1 VREG 1k
Rck CK VSS 1meg
Rckb CKB VSS 1meg
.ends cml_div2
.subckt outbuf VDD VSS IB2 TP TN OUT
Rib IB2 VDD 1k
Rout OUT VSS 1meg
.ends outbuf
.subckt spine OUT FAR VSS
Rf FAR VSS 1meg
.ends spine
