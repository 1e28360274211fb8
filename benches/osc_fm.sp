osc_fm: the loaded tank's FM gains from VREF, IB1, IB2, dc currents into TP and the tail, and the varactors' gate taps
.param vreg=1.0
.param vref=0.9
.param iq1=20u
.param iq2=20u
.param band=8
.param vctrl=0.5
.param tset=100n
.param fest=3.47e9
* steps: VREF by dvref (the varactors' h tap and the reference follower), IB1 and IB2 by diq
* (10 % of the divider's and buffer's bias), a dc current dit into TP (the dc of TP's ISF:
* 2 pi df / dit) and dis into the tail node s (the tail current's FM, 1 % of it); small enough
* to stay linear, large enough that the frequency moves well above the slow drift of the bias,
* which the up-and-back steps take out
.param dvref=20m
.param diq=2u
.param dit=20u
.param dis=20u
* the varactors' gate taps th and tl moved by about 10 mV by a dc current from their own source
* (VREF for th, x for tl) into them, so that the current returns through the tap's resistor and
* nothing else moves: the FM that the taps' low-frequency noise makes through the varactors'
* capacitance, which the noise points' currents do not see
.param dith=0.2u
.param ditl=0.5u
* settling before a window: tsv after a VREF step (its tap th settles through 50 kohm and about
* 1.5 pF, its 0.3 pF and the gates': a time constant of about 75 ns, so a VREF window reads th
* most of the way; the taps' own steps are read per volt of the tap's measured move), tsi after a
* current step; tw: one window, about 40 cycles
.param tsv=60n
.param tsi=25n
.param tw=12n
* the steps' times: window A, VREF up, B, back, C, IB1 up, D, back, E, IB2 up, F, back, G,
* TP up, H, back, I, s up, J, back, K, th up, L, back, M, tl up, N, back, O (a window ends
* where the next step begins)
.param t1={tset+tw}
.param t2={t1+tsv+tw}
.param t3={t2+tsv+tw}
.param t4={t3+tsi+tw}
.param t5={t4+tsi+tw}
.param t6={t5+tsi+tw}
.param t7={t6+tsi+tw}
.param t8={t7+tsi+tw}
.param t9={t8+tsi+tw}
.param t10={t9+tsi+tw}
.param t11={t10+tsi+tw}
.param t12={t11+tsv+tw}
.param t13={t12+tsv+tw}
.param t14={t13+tsi+tw}
.param tstop={t14+tsi+tw}
* 50 steps a cycle (the frequency rule)
.param tmax={1/(50*fest)}
* thold: the tail gate's hold lets go here, before the first window
.param thold={tset}
.csparam tset={tset}
.csparam tstop={tstop}
.csparam tmax={tmax}
Vreg vreg 0 {vreg}
Vdd vdd 0 {vdd}
Vref vref 0 pwl(0 {vref} {t1} {vref} {t1+0.1n} {vref+dvref} {t2} {vref+dvref} {t2+0.1n} {vref})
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
I1 ib1 0 pwl(0 {iq1} {t3} {iq1} {t3+0.1n} {iq1+diq} {t4} {iq1+diq} {t4+0.1n} {iq1})
I2 ib2 0 pwl(0 {iq2} {t5} {iq2} {t5+0.1n} {iq2+diq} {t6} {iq2+diq} {t6+0.1n} {iq2})
Itp 0 xt.tp pwl(0 0 {t7} 0 {t7+0.1n} {dit} {t8} {dit} {t8+0.1n} 0)
Its 0 xt.xvco.s pwl(0 0 {t9} 0 {t9+0.1n} {dis} {t10} {dis} {t10+0.1n} 0)
Ith vref xt.xvco.th pwl(0 0 {t11} 0 {t11+0.1n} {dith} {t12} {dith} {t12+0.1n} 0)
Itl xt.xvco.x xt.xvco.tl pwl(0 0 {t13} 0 {t13+0.1n} {ditl} {t14} {ditl} {t14+0.1n} 0)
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
echo "fm_ptf_leak_mv = $&dleak_mv"
* the tank's two nodes and the taps from tset on
save xt.tp xt.tn xt.xvco.th xt.xvco.tl xt.xvco.pt xt.xvco.ptf
tran 1p $&tstop $&tset $&tmax
* the tail gate's start offset where the measurement begins: ptf less pt and less its leakage offset
let dhold = v(xt.xvco.ptf) - v(xt.xvco.pt) - $dleak
let dhold0 = 1e3*dhold[0]
echo "fm_ptf_start_mv = $&dhold0"
let npts = length(time)
set wr_singlescale
set wr_vecnames
wrdata osc_fm_wave.dat v(xt.tp) v(xt.tn) v(xt.xvco.th) v(xt.xvco.tl)
echo "fm_points = $&npts"
.endc
.end
