* vwin and kit-device stand-ins for the vwin benches' known-answer tests (ideal elements only)
.param thl=0.27 thh=0.73 hysl=0 hysh=0 qk=0 ivdd=40u rlad=200k cin=50f r1=2k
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
* ideal filter for the vwin bench: plain R and C
.subckt lpf UP VCTRL VSS
R1 UP N1 {r1}
C1 N1 VSS 26p
R2A N1 N2 9.5k
R2B N2 VCTRL 9.5k
C2 VCTRL VSS 2p
.ends lpf
* comparators sampled on REF's rise; taps at thl and thh of VREG; hysl, hysh (volts) move
* each threshold away from the state held; qk (coulombs) in and out of VCTRL after REF's rise and fall
.subckt vwin VDD VSS REF VREG VCTRL LO HI
Rl VREG VSS {rlad}
Bt27 T27 VSS V = {thl}*v(VREG)
Bt73 T73 VSS V = {thh}*v(VREG)
Cin VCTRL VSS {cin}
Iv VDD VSS {ivdd}
* sampling window and kicks from the benches' own ref timing: rises at 1 ns + k T (kicks after the sample)
Vsm smp VSS pulse(0 1 1.02n 1p 1p 300p 6.6667n)
Vkr kr VSS pulse(0 1 1.5n 1p 1p 300p 6.6667n)
Vkf kf VSS pulse(0 1 4.353n 1p 1p 300p 6.6667n)
Bcl cl VSS V = 0.5*(1 - tanh((v(VCTRL) - v(T27) - {hysl}*0.5*tanh((v(lq) - 0.5)/0.05))/1e-5))
Bch ch VSS V = 0.5*(1 + tanh((v(VCTRL) - v(T73) + {hysh}*0.5*tanh((v(hq) - 0.5)/0.05))/1e-5))
Blq VSS lq I = 1e-4*v(smp)*(v(cl) - v(lq))
Clq lq VSS 10f
Rlq lq VSS 1e12
Bhq VSS hq I = 1e-4*v(smp)*(v(ch) - v(hq))
Chq hq VSS 10f
Rhq hq VSS 1e12
Blo LO VSS V = v(VDD)*0.5*(1 + tanh((v(lq) - 0.5)/0.02))
Bhi HI VSS V = v(VDD)*0.5*(1 + tanh((v(hq) - 0.5)/0.02))
Bk VSS VCTRL I = {qk}/301p*(v(kr) - v(kf))
.ends vwin
