isf: the loaded tank's impulse sensitivity function from small charge kicks into TP
.param vreg=1.0
.param vref=0.9
.param iq1=20u
.param iq2=20u
.param band=8
.param vctrl=0.5
* tset: the kicks start 2 ns after it. The vco's bias settles from start-up in about 100 ns
* (vco: the loaded tank's oscillator, Measured), but the ISF moves little with it: at ss (band
* 6, the lock point of word 0.58) 18 kicks from 42 ns read its first harmonic 0.3 % below 20
* kicks from 82 ns and 0.7 % below 18 from 72 ns. Starting at 40 ns keeps the run under 4
* minutes at ss on a shared machine (3 min 55 s; one max step for all of it: ngspice keeps one
* a run), where the run from 72 ns took 5 min 10 s
.param tset=40n
* fest: the expected tank frequency (the lock point's); it sets the kick spacing and the step
.param fest=3.47e9
* nkick: 18 kicks for a fit of 7 coefficients (dc and three harmonics)
.param nkick=18
.param mkick=11
* qk: the charge of one kick, about 1 % of a tank node's swing charge (2 C_diff x the node's
* amplitude, 0.76 pC at ss): small enough that the phase answers linearly and the amplitude
* hardly moves (AM-PM stays second order), large enough that the shift (about 0.2-0.5 ps)
* stands far above the crossing times' interpolation error (the fits' residual is under 1 fs).
* At ss 4, 8 and 16 fC read the first harmonic at 0.7035, 0.7035 and 0.7042 rad/pC
.param qk=8f
.param tk0={tset+2n}
* spacing: mkick + 0.618 cycles, so the kicks' phases step by the golden fraction of a cycle and
* spread over it; about 3.3 ns, more than three amplitude time constants (2Q/w0, about 0.9 ns at
* Q 10), so each kick's amplitude disturbance has died before the next
.param per={(mkick + 0.618034)/fest}
.param tstop={tk0 + nkick*per}
* 200 steps a cycle (the jitter rule) over the whole run: ngspice keeps one max step a run
.param tmax={1/(200*fest)}
* thold: the tail gate's hold lets go here, before the kicks
.param thold={tset}
.csparam tset={tset}
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam tk0={tk0}
.csparam per={per}
.csparam qk={qk}
.csparam nkick={nkick}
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
* kicks: 1 ps edges and a 3 ps top, qk in 4 ps, into TP from ground, one every per seconds
Ik 0 xt.tp pulse(0 {qk/4p} {tk0} 1p 1p 3p {per})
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
echo "isf_ptf_leak_mv = $&dleak_mv"
save xt.tp xt.tn xt.xvco.pt xt.xvco.ptf
tran 1p $&tstop $&tset $&tmax
* the tail gate's start offset where the measurement begins: ptf less pt and less its leakage offset
let dhold = v(xt.xvco.ptf) - v(xt.xvco.pt) - $dleak
let dhold0 = 1e3*dhold[0]
echo "isf_ptf_start_mv = $&dhold0"
let npts = length(time)
set wr_singlescale
set wr_vecnames
wrdata isf_wave.dat v(xt.tp) v(xt.tn)
echo "isf_points = $&npts"
echo "isf_tk0_s = $&tk0"
echo "isf_per_s = $&per"
echo "isf_qk_c = $&qk"
echo "isf_nkick = $&nkick"
echo "isf_tmax_s = $&tmax"
.endc
.end
