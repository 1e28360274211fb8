loop_div: divider path, detector, filter, window comparator and level shifters on an ideal clock, for the whole loop's start
* powered up from zero (no operating point); the moduli as levels and the filter's start from loop_div_stim.spice
.param vreg=1.0
.param vctrl=0.5
.param fck=1.737e9
.param tck=0.5n
.param trck=40p
.param cklo=0
.param ckhi=1.0
.param tref=3n
.param tstop=30n
.param tsave=10n
.csparam tstop={tstop}
.csparam tsave={tsave}
Vreg vreg 0 {vreg}
Vdd vdd 0 {vdd}
Vck ck 0 pulse({cklo} {ckhi} {tck-trck/2} {trck} {trck} {0.5/fck-trck} {1/fck})
Vckb ckb 0 pulse({ckhi} {cklo} {tck-trck/2} {trck} {trck} {0.5/fck-trck} {1/fck})
Vref ref 0 pulse(0 {vdd} {tref-10p} 20p 20p {1/300e6-20p} {1/150e6})
Vsearch search 0 0
Vgate gate 0 {vdd}
Vc vctrl_s 0 {vctrl}
Rc vctrl_s vctrl 1                           ; the filter's output held at the lock point
.include loop_div_stim.spice
Xdiv vreg 0 ref ck ckb gate c0 c1 c2 divr s0r s1r s2r divpath
Xpfd vreg 0 ref divr search up pfd
Xlpf up vctrl 0 lpf
Xvwin vdd 0 ref vreg vctrl lo hi vwin
Xls_div vdd vreg 0 divr div lshift
Xls_s0 vdd vreg 0 s0r s0 lshift
Xls_s1 vdd vreg 0 s1r s1 lshift
Xls_s2 vdd vreg 0 s2r s2 lshift
XCW_ref ref 0 cparasitic c=20f
XCW_c0 c0 0 cparasitic c=20f
XCW_c1 c1 0 cparasitic c=20f
XCW_c2 c2 0 cparasitic c=20f
XCW_div div 0 cparasitic c=20f
XCW_s0 s0 0 cparasitic c=20f
XCW_s1 s1 0 cparasitic c=20f
XCW_s2 s2 0 cparasitic c=20f
XCW_lo lo 0 cparasitic c=20f
XCW_hi hi 0 cparasitic c=20f
XCW_ck ck 0 cparasitic c=10f
XCW_ckb ckb 0 cparasitic c=10f
XCW_divr divr 0 cparasitic c=5f
XCW_s0r s0r 0 cparasitic c=5f
XCW_s1r s1r 0 cparasitic c=5f
XCW_s2r s2r 0 cparasitic c=5f
XCW_vc vctrl 0 cparasitic c=5f
.include $ROOT/blocks/mmd.spice
.include $ROOT/blocks/divpath.spice
.option method=trap
.control
set num_threads=1
tran 5.2p $&tstop $&tsave 5.2p uic
write loop_div.raw
echo "div_done = 1"
.endc
.end
