loop: the whole loop on transistors, started in lock from initial conditions
* every node starts from loop_ic.spice: the supply's operating point, the tank's and the divider's runs at the lock point, the model's filter;
* every node outside the tank is held there for thold, while the devices' inner nodes settle
* REF: rising mid-points tref0 + k T; from tsw on, every edge dstep later (the phase step)
* the modulator: reset, then nburst edges of its own clock, before REF's first edge
.param band=8
.param word=38011
.param tref0=3n
.param tsw=100n
.param dstep=-0.5556n
.param nburst=250
.param tstop=150n
.param tchk=1.5n
.param nchk=1500
.param tmax=5.2p
.param thold=20p
.csparam tmax={tmax}
.csparam tstop={tstop}
.csparam tchk={tchk}
.csparam nchk={nchk}
.param tref={1/150e6}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vsearch search 0 0
Vgate gate 0 {vdd}
Vb0 b0 0 {vdd*(band - 2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vb2 b2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
Vb3 b3 0 {vdd*floor(band/8)}
Vr1 r1 0 pulse(0 {vdd} {tref0-10p} 20p 20p {tref/2-20p} {tref})
Vr2 r2 0 pulse(0 {vdd} {tref0+dstep+tref-10p} 20p 20p {tref/2-20p} {tref})
Bref ref 0 V = time < tsw ? v(r1) : v(r2)
Vmb mb 0 pulse(0 {vdd} 20p 5p 5p 5p 20p {nburst+1})
Vrst rstn 0 pwl(0 0 25p 0 26p {vdd})
Bmck mck 0 V = max(v(mb), v(ref))
Xmash mck rstn c0 c1 c2 mash_cosim fcw={word}
Xdut vdd 0 ref en en search gate c0 c1 c2 b0 b1 b2 b3 div s0 s1 s2 lo hi clkout vctrl deslo
.include $ROOT/blocks/tank.spice
.include $ROOT/blocks/mmd.spice
.include $ROOT/blocks/divpath.spice
.include $ROOT/blocks/deslo.spice
.include $ROOT/model/mash_cosim.spice
.include loop_ic.spice
.option method=trap
.control
set num_threads=1
save v(xdut.divr) v(xdut.ck) v(xdut.vreg) v(vctrl) v(ref) i(vdd)
stop after $&nchk
tran $&tmax $&tstop 0 $&tmax uic
let tnow = time[length(time)-1]
if tnow < tchk
  echo "loop: the start took $&nchk steps to reach $&tnow s (under $&tchk s): stuck"
  echo "loop_start_stuck = 1"
  quit
end
resume
write loop.raw
echo "loop_done = 1"
.endc
.end
