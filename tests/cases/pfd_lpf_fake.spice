* pfd, lpf, vwin and kit-device stand-ins for the pfd and lpf benches' known-answer tests (ideal elements only)
.param tset=100p trst=100p rdrv=100 gup=1 stuck=0 tswallow=1p r1=2k c1=26p r2=19k c2=2p cvw=50f ivdd=40u
.subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1
M1 d g s b nfake w={w} l=0.13u
.model nfake nmos level=1 vto=0.4 kp=400u
.ends sg13_lv_nmos
.subckt sg13_lv_pmos d g s b w=1u l=0.13u ng=1
M1 d g s b pfake w={w} l=0.13u
.model pfake pmos level=1 vto=-0.4 kp=200u
.ends sg13_lv_pmos
.subckt cparasitic 1 2 c=1f
C1 1 2 {c}
.ends cparasitic
* detector: q set tset after REF's rise, reset trst after DIV's rise; UP = gup VREG q through rdrv
* q moves with a 20 ps time constant, so it crosses 0.5 13.9 ps into a 150 ps edge pulse
.subckt pfd VREG VSS REF DIV SEARCH UP
Bref refh VSS V = 0.5*(1 + tanh((v(REF) - 0.5*v(VREG))/0.01))
Bdiv divh VSS V = 0.5*(1 + tanh((v(DIV) - 0.5*v(VREG))/0.01))
Rrd refh refd 1k
Crd refd VSS {(tset - 13.9p)/0.693/1k}
Rdd divh divd 1k
Cdd divd VSS {(trst - 13.9p)/0.693/1k}
* edge pulses: the delayed level up while the twice-delayed level is still down; a weak keeper holds q;
* smooth switching (tanh), so the time step follows every edge
Bre refb VSS V = v(refd)
Rre refb refe 1k
Cre refe VSS {150p/0.693/1k}
Bde divb VSS V = v(divd)
Rde divb dive 1k
Cde dive VSS {150p/0.693/1k}
Bs sp VSS V = 0.25*(1 + tanh((v(refd) - 0.5)/0.01))*(1 - tanh((v(refe) - 0.5)/0.01))
Br rp VSS V = 0.25*(1 + tanh((v(divd) - 0.5)/0.01))*(1 - tanh((v(dive) - 0.5)/0.01))
Bq VSS q I = 5e-4*(v(sp)*(1 - v(q)) - (1 - stuck)*v(rp)*v(q)) + 1e-7*(tanh((v(q) - 0.5)/0.05) - 2*v(q) + 1)
Cq q VSS 10f
Bqb qbx VSS V = 1 - v(q)
Rqb qbx qb 1k
Cqb qb VSS 1f
* q through an rc of tswallow: a pulse of q under ~0.7 tswallow never reaches UP
Bsw qv VSS V = v(q)
Rsw qv qs 1k
Csw qs VSS {tswallow/1k}
Bup upx VSS V = gup*v(VREG)*0.5*(1 + tanh((v(qs) - 0.5)/0.005))
Rup upx UP {rdrv}
Rvr VREG VSS 10k
.ends pfd
.subckt lpf UP VCTRL VSS
R1 UP N1 {r1}
C1 N1 VSS {c1}
R2A N1 N2 {r2/2}
R2B N2 VCTRL {r2/2}
C2 VCTRL VSS {c2}
.ends lpf
.subckt vwin VDD VSS REF VREG VCTRL LO HI
C1 VCTRL VSS {cvw}
I1 VDD VSS {ivdd}
R1 LO VSS 1meg
R2 HI VSS 1meg
.ends vwin
