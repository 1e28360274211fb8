osc_gate: the loaded tank's filtered tail gate: its leakage offset, its answer to VREG at 5 MHz, SEARCH's fall and a band step
.param vreg=1.0
.param vref=0.9
.param iq1=20u
.param iq2=20u
.param band=8
.param vctrl=0.5
* SEARCH high from the start (ptf at pt through the switch), low at tfall (the switch's charge onto
* ptf); bit 0 of the band flips at tstep with SEARCH low (the tail node's step onto ptf through
* XMT's gate-drain capacitance); windows of tw before tfall, after tfall + tgap and after tstep + tgap
.param tfall=150n
.param tstep=200n
.param tgap=10n
.param tw=30n
.param tstop={tstep+tgap+tw}
.param fest=3.47e9
.param tmax={1/(50*fest)}
.csparam tfall={tfall}
.csparam tstep={tstep}
.csparam tgap={tgap}
.csparam tw={tw}
.csparam tstop={tstop}
.csparam tmax={tmax}
Vreg vreg 0 dc {vreg} ac 1
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vc vctrl 0 {vctrl}
* SEARCH: the pwl, and a series offset that the control part sets to -vdd for the runs with SEARCH low
Vsrch search sx pwl(0 {vdd} {tfall} {vdd} {tfall+0.1n} 0)
Vsx sx 0 dc 0
.csparam vdd={vdd}
Vb0 b0 0 pwl(0 {vdd*(band - 2*floor(band/2))} {tstep} {vdd*(band - 2*floor(band/2))} {tstep+0.02n} {vdd*(1 - band + 2*floor(band/2))})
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
* SEARCH low: the operating point (the pwl's start is high, the offset takes it to zero)
let mvdd = -vdd
alter vsx dc = $&mvdd
op
let dl = 1e3*(v(xt.xvco.ptf) - v(xt.xvco.pt))
echo "gate_leak_mv = $&dl"
* VREG's answer at 5 MHz: the tail's vsg (VREG less ptf) per volt of VREG, SEARCH low
ac lin 1 5e6 5e6
let gl = abs(v(vreg) - v(xt.xvco.ptf))
echo "gate_vsg_per_vreg_5mhz = $&gl"
* the same with SEARCH high (the switch closed, ptf at pt)
alter vsx dc = 0
ac lin 1 5e6 5e6
let gh = abs(v(vreg) - v(xt.xvco.ptf))
echo "gate_vsg_per_vreg_5mhz_search = $&gh"
* the transient: SEARCH high, then low at tfall; the band step at tstep
save xt.tp xt.tn xt.xvco.pt xt.xvco.ptf
tran 1p $&tstop 0 $&tmax
let vd = v(xt.tp) - v(xt.tn)
let dg = 1e3*(v(xt.xvco.ptf) - v(xt.xvco.pt))
let w1 = tfall - tw
let w2 = tfall + tgap
let w3 = tstep + tgap
let e1 = w1 + tw
let e2 = w2 + tw
let e3 = w3 + tw
let d1 = 0
let d2 = 0
let d3 = 0
meas tran d1 avg dg from=$&w1 to=$&e1
meas tran d2 avg dg from=$&w2 to=$&e2
meas tran d3 avg dg from=$&w3 to=$&e3
echo "gate_before_fall_mv = $&d1"
echo "gate_after_fall_mv = $&d2"
echo "gate_after_step_mv = $&d3"
* the frequency in each window: 60 periods from its start
let a1 = -1
let b1 = -1
let a2 = -1
let b2 = -1
let a3 = -1
let b3 = -1
meas tran a1 when vd=0 rise=1 td=$&w1
meas tran b1 when vd=0 rise=61 td=$&w1
meas tran a2 when vd=0 rise=1 td=$&w2
meas tran b2 when vd=0 rise=61 td=$&w2
meas tran a3 when vd=0 rise=1 td=$&w3
meas tran b3 when vd=0 rise=61 td=$&w3
if (b1 > a1) & (a1 > 0) & (b2 > a2) & (a2 > 0) & (b3 > a3) & (a3 > 0)
  let f1 = 60/(b1 - a1)/1e6
  let f2 = 60/(b2 - a2)/1e6
  let f3 = 60/(b3 - a3)/1e6
  echo "gate_f_before_fall_mhz = $&f1"
  echo "gate_f_after_fall_mhz = $&f2"
  echo "gate_f_after_step_mhz = $&f3"
end
.endc
.end
