osc_snap: one settled cycle of the loaded tank, every node (phase_noise.py pins its noise points to it)
.param vreg=1.0
.param vref=0.9
.param iq1=20u
.param iq2=20u
.param band=8
.param vctrl=0.5
.param tset=100n
.param fest=3.47e9
* 1 ns from tset (three cycles), every node, at 50 steps a cycle (the frequency rule); the vco's
* bias has settled from start-up by 100 ns (vco: the loaded tank's oscillator, Measured)
.param tsnap={tset+1n}
.param tmax={1/(50*fest)}
.csparam tset={tset}
.csparam tsnap={tsnap}
.csparam tmax={tmax}
Vreg vreg 0 {vreg}
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vc vctrl 0 {vctrl}
Vb0 b0 0 {vdd*(band - 2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vb2 b2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
Vb3 b3 0 {vdd*floor(band/8)}
I1 ib1 0 {iq1}
I2 ib2 0 {iq2}
Xt vdd vreg 0 vctrl b0 b1 b2 b3 ib1 ib2 vref ck ckb clkout tank
* start: 46 mA for 16 ps across the tank, about the steady swing (as osc_point.sp)
Ist xt.tn xt.tp pulse(0 46m 10p 2p 2p 16p 1)
.include $ROOT/blocks/tank.spice
.option method=trap
.control
set num_threads=1
save all
tran 1p $&tsnap $&tset $&tmax
let nsnap = length(time)
set filetype=binary
write osc_snap.raw
echo "snap_points = $&nsnap"
.endc
.end
