osc_start: bias, regulator and loaded tank from the supply's ramp, with the sequencer's enables
* the cold start up to the band search's first window: VDD from 0 in 10 ns, EN_BIAS 70 ns later,
* EN_LDO T_BIAS (150 REF cycles, 1.0 us) after it; SEARCH high from reset, band 8 (the search's
* first code), VCTRL at half of VREG (UP = REF/2 in the preset); 1 kohm on VREG for the rest of
* the macro (1 mA at 1.0 V: a fixed sink would pull VREG below VSS while the regulator is off);
* 1 fC into TP every 50 ns from EN_LDO (ngspice has no noise); the first window opens T_LDO +
* T_PRESET (300 REF cycles, 2.0 us) after EN_LDO. the run starts at its own point, every node at
* zero with the supply; the settled point is the dc point with supply and enables up
.param tramp=10n
.param tenb=80n
.param tenl=1080n
.param twin=2.0u
.param tlong=8u
.csparam tenl={tenl}
.csparam twin={twin}
.csparam tlong={tlong}
Vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Venb enb 0 dc {vdd} pwl(0 0 {tenb} 0 {tenb+0.1n} {vdd})
Venl enl 0 dc {vdd} pwl(0 0 {tenl} 0 {tenl+0.1n} {vdd})
* the logic's outputs at the supply's level: SEARCH from reset, B3 for band 8
Bsrch search 0 V = v(vdd)
Bb3 b3 0 V = v(vdd)
* VCTRL behind the filter's last section (10 ns), as UP = REF/2 leaves it
Bc vc0 0 V = 0.5*v(vreg)
Rc vc0 vctrl 1k
Cc vctrl 0 10p
* the swing, read by the second run's stop
Bsw swing 0 V = v(xt.tp) - v(xt.tn)
RLD vreg 0 1k
XB vdd 0 enb vref ib1 ib2 bias
XL vdd 0 enl vref vreg ldo
Xt vdd vreg 0 vctrl 0 0 0 b3 ib1 ib2 vref search ck ckb clkout tank
* 1 fC into TP every 50 ns from EN_LDO
Ik 0 xt.tp pulse(0 10u {tenl} 10p 10p 80p 50n)
.include $ROOT/blocks/tank.spice
* a first guess for the settled point: the bias's core has a state without current
.nodeset v(vref)=0.9 v(vreg)=1.0
.option method=trap
.control
set num_threads=1
* the settled operating point: supply and enables up (the dc values)
op
let vsg_op = v(vreg) - v(xt.xvco.ptf)
set vsg_op = "$&vsg_op"
let vreg_op = v(vreg)
echo "vreg_settled_v = $&vreg_op"
set opok = 0
if vreg_op > 0.9
  set opok = 1
  echo "vsg_settled_v = $&vsg_op"
else
  echo "osc_start: the settled point has no VREG (the bias's state without current); no figure from it"
end
save vdd vreg vref swing xt.tp xt.tn xt.xvco.pt xt.xvco.ptf
let tstop = tenl + twin
* max step 50 ps: the steps follow the oscillation once it runs (its envelope and the tail gate
* are read, not its phase)
tran 0.1n $&tstop 0 50p
let vd = v(xt.tp) - v(xt.tn)
let vsg = v(vreg) - v(xt.xvco.ptf)
let twin_abs = tenl + twin
* start offset: where every node stands when EN_LDO rises
let v0 = -1
meas tran v0 find vsg at=$&tenl
echo "vsg_at_en_ldo_v = $&v0"
let vw = -1
meas tran vw find vsg at=$&twin_abs
echo "vsg_window_v = $&vw"
if $opok = 1
  let dvw = 1e3*(vw - $vsg_op)
  echo "vsg_window_err_mv = $&dvw"
end
* ptf against the mirror's own node pt, which it follows through XSG while SEARCH is high
let dptf = 1e3*(v(xt.xvco.ptf) - v(xt.xvco.pt))
let dw = -1
meas tran dw find dptf at=$&twin_abs
echo "ptf_pt_window_mv = $&dw"
* the swing over the last 10 ns before the window
let tw0 = twin_abs - 10n
let amp = -1
meas tran amp max vd from=$&tw0 to=$&twin_abs
echo "swing_window_v = $&amp"
* the first time the swing reaches 0.3 V, and 90 % of its swing at the window (no meas: a
* swing that never comes prints no figure, and the row that reads it fails)
let late = 1 + tenl + twin
let t3 = vecmin(time + late*(vd lt 0.3))
let t9 = vecmin(time + late*(vd lt 0.9*amp))
if (amp > 0.3) & (t9 < tenl + twin)
  let ts9 = (t9 - tenl)*1e6
  echo "full_us = $&ts9"
else
  echo "osc_start: no full swing before the window"
end
if t3 < tenl + twin
  let ts = (t3 - tenl)*1e6
  echo "run_us = $&ts"
  echo "run_after_window = 0"
else
  * no 0.3 V swing before the window: the start itself, from a second run that stops there (up
  * to tlong after EN_LDO; nothing printed if it has not come by then)
  echo "osc_start: no 0.3 V swing before the window; the run goes on to find it"
  stop when v(swing) > 0.3
  let tlong_abs = tenl + tlong
  tran 0.1n $&tlong_abs 0 50p
  let tend = vecmax(time)
  let vde = vecmax(v(swing)*(time ge tend - 1n))
  if (vde > 0.3) & (tend < tenl + tlong)
    let ts = (tend - tenl)*1e6
    echo "run_us = $&ts"
    echo "run_after_window = 1"
  else
    echo "osc_start: no 0.3 V swing within tlong of EN_LDO"
  end
end
.endc
.end
