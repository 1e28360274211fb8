* stand-ins for the oscillator benches' known-answer tests: a vco whose frequency is set by formula
.param f0=3.4e9 kp=30e6 kv=100e6 kvh=100e6 bstep=0.007 cv=200f amp=0.35 cg=10p ileak=0
* frequency f0 (1 - bstep band) + kv (VCTRL - 0.5 VREG) below half of VREG, kvh above, + kp (VREG - 1);
* the phase in cycles on ph, from 0 at the operating point; a plain capacitor cv at VCTRL; kit devices under the bench's names draw current;
* the tail gate: pt a fixed 0.5 V, ptf 1 Mohm from it and cg to VREG, a leakage ileak into ptf, and a 1 kohm switch pt-ptf
* while SEARCH is above 0.6 V
.subckt vco VREG VSS VCTRL B0 B1 B2 B3 TP TN VREF SEARCH
Vpt pt VSS 0.5
Rptf ptf pt 1meg
Cg ptf VREG {cg}
Ilk VSS ptf {ileak}
Bsw pt ptf I = (v(SEARCH) > 0.6 ? 1m : 1e-12) * (v(pt) - v(ptf))
Rsrch SEARCH VSS 1meg
Bf VSS ph I = 1e-9*(time > 0)*({f0}*(1 - {bstep}*(8*(v(B3) > 0.6) + 4*(v(B2) > 0.6) + 2*(v(B1) > 0.6) + (v(B0) > 0.6))) + {kv}*min(v(VCTRL) - 0.5*v(VREG), 0) + {kvh}*max(v(VCTRL) - 0.5*v(VREG), 0) + {kp}*(v(VREG) - 1))
Cph ph VSS 1n
Rph ph VSS 1e12
Btp tpi VSS V = 0.5 + {amp}*sin(2*pi*v(ph))
Btn tni VSS V = 0.5 - {amp}*sin(2*pi*v(ph))
* source resistance and an LC across the tank, so that the start-up part's ac run finds an impedance
Rsp tpi TP 10
Rsn tni TN 10
Lt TP TN 2n
Ct TP TN 1p
Cv VCTRL VSS {cv}
Rx x VSS 1meg
Rth th VSS 1meg
Rtl tl VSS 1meg
Rvbp vbp VSS 1meg
Rgp gp1 VSS 1meg
XMT mt mt VREG VREG sg13_lv_pmos w=1u l=1u
XD1 d1 d1 VREG VREG sg13_lv_pmos w=1u l=1u
XP2 p2 p2 VREG VREG sg13_lv_pmos w=1u l=1u
XB7 b7 b7 VREG VREG sg13_lv_pmos w=1u l=1u
XN5 n5 n5 VSS VSS sg13_lv_nmos w=1u l=1u
XMN1 mn1 mn1 VSS VSS sg13_lv_nmos w=1u l=1u
XMP1 mp1 mp1 VREG VREG sg13_lv_pmos w=1u l=1u
Rmt mt VSS 10k
Rd1 d1 VSS 10k
Rp2 p2 VSS 10k
Rb7 b7 VSS 10k
Rn5 VREG n5 10k
Rmn1 VREG mn1 10k
Rmp1 mp1 VSS 10k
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
