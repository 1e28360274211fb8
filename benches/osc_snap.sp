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
* thold: the tail gate's hold lets go here, before the snapshot
.param thold={tset}
.csparam tset={tset}
.csparam tsnap={tsnap}
.csparam tmax={tmax}
Vreg vreg 0 {vreg}
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vc vctrl 0 {vctrl}
* SEARCH low, as in lock: the switch across the tail gate's filter open. The tail gate ptf starts
* where lock leaves it, at pt plus its own leakage's offset through the filter's resistor (its time
* constant, about 100 us, is far beyond the run): the operating point gives the offset with the hold
* off; the hold (0.1 S from a source at pt + that offset) then keeps ptf there while the tank starts
* and its bias settles, and lets go at thold
Vsrch search 0 0
Vhen hen 0 dc 0
Vdl dl 0 dc 0
Bhold xt.xvco.ptf 0 I = v(hen) * (time < {thold}) * 0.1 * (v(xt.xvco.ptf) - v(xt.xvco.pt) - v(dl))
Vb0 b0 0 {vdd*(band - 2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vb2 b2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
Vb3 b3 0 {vdd*floor(band/8)}
I1 ib1 0 {iq1}
I2 ib2 0 {iq2}
Xt vdd vreg 0 vctrl b0 b1 b2 b3 ib1 ib2 vref search ck ckb clkout tank
* start: 46 mA for 16 ps across the tank, about the steady swing (as osc_point.sp)
Ist xt.tn xt.tp pulse(0 46m 10p 2p 2p 16p 1)
.include $ROOT/blocks/tank.spice
.option method=trap
.control
set num_threads=1
* the tail gate's leakage offset at the operating point (hold off), then the hold on
op
let dleak = v(xt.xvco.ptf) - v(xt.xvco.pt)
alter vdl dc = $&dleak
set dleak = "$&dleak"
alter vhen dc = 1
let dleak_mv = 1e3*dleak
echo "snap_ptf_leak_mv = $&dleak_mv"
save all
tran 1p $&tsnap $&tset $&tmax
let nsnap = length(time)
set filetype=binary
write osc_snap.raw
* the tail gate's start offset where the measurement begins: ptf less pt and less its leakage offset
let dhold = v(xt.xvco.ptf) - v(xt.xvco.pt) - $dleak
let dhold0 = 1e3*dhold[0]
echo "snap_ptf_start_mv = $&dhold0"
echo "snap_points = $&nsnap"
.endc
.end
