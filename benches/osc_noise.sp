osc_noise: .noise of the loaded tank at one bias point of its cycle, TP and TN pinned (run by phase_noise.py)
.param vreg=1.0
.param vref=0.9
.param iq1=20u
.param iq2=20u
.param band=8
.param vctrl=0.5
* VCTRL, VREG, VREF and the bias currents held by ideal sources; the bands' words as in osc_point.sp
Vreg vreg 0 {vreg}
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vc vctrl 0 {vctrl}
* SEARCH low, as in lock (every node of the tank, ptf with them, is held at the cycle's values)
Vsrch search 0 0
Vb0 b0 0 {vdd*(band - 2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vb2 b2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
Vb3 b3 0 {vdd*floor(band/8)}
I1 ib1 0 {iq1}
I2 ib2 0 {iq2}
Xt vdd vreg 0 vctrl b0 b1 b2 b3 ib1 ib2 vref search ck ckb clkout tank
* the pins: TP and TN at the cycle's values (phase_noise.py alters them point by point); a
* current into TP from a device flows on into Vpp, so i(Vpp) carries it with the kick's sign
Vpp xt.tp 0 dc 0.4 ac 1
Vpn xt.tn 0 dc 0.4
* the outputs, noiseless behavioural sources: TP's short-circuit current, TN's, and their sum
* (the sum gives the sign of a device's TN transfer against its TP transfer)
Bzp nzp 0 V = i(Vpp)
Bzn nzn 0 V = i(Vpn)
Bzs nzs 0 V = i(Vpp) + i(Vpn)
* the varactors' gates, each section's mean of its two sides (what moves the tank's capacitance
* at low frequency), and their sum (for the cross term of a device that reaches both)
Bzh nzh 0 V = (v(xt.xvco.ghp) + v(xt.xvco.ghn))/2
Bzl nzl 0 V = (v(xt.xvco.glp) + v(xt.xvco.gln))/2
Bzc nzc 0 V = v(nzh) + v(nzl)
* probe: 1 Gohm from the tail node s to a source at s's own value (phase_noise.py alters it with
* the rest): no dc current and no load, and its thermal noise 4kT/R gives the transfer from s to
* the pins, which checks the tail's FM against the one osc_fm.sp measures; its noise is the
* bench's, kept out of the tank's groups
Rprobe xt.xvco.s xprobe 1G
Vprobe xprobe 0 dc 0
.include $ROOT/blocks/tank.spice
* phase_noise.py adds the dc feeds of every other node in front of this, and the points (the
* pins' and feeds' values, three noise runs each) in place of the marker line below
.control
set num_threads=1
set sqrnoise
set filetype=ascii
* @points
.endc
.end
