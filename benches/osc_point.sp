osc_point: loaded-tank oscillator at one band and one control voltage
* The tank parent (vco + coil + cml_div2 + outbuf + spine + wire loads, design
* review R5) at the deck's VREG, ideal 20 uA sinks on IB1 and IB2, VDD = {vdd}.
* Params: band (0..15), vctrl (volts), vreg. Kicked at 10 ps by a 16 ps,
* 46 mA differential current pulse (0.9 V across the tank, about its steady
* swing). After 15 ns (five of the varactors' 3 ns gate-bias time constants)
* the time of 200 whole periods of the differential tank voltage gives the
* frequency (crossings interpolated to well under 0.1 ps over about 58 ns:
* resolution better than 0.001 %).
* Prints: fosc_ghz; itank_ma (vco from VREG: the cross-coupled PMOS pair,
* which carries all the core's current, plus the varactor tap divider);
* vtank_pp_v (differential peak-to-peak) and vtank_cm_v (common mode), all
* over the same 200 periods; cvctrl_ff, the oscillating tank's capacitance at
* VCTRL (the filter's last C sees it): the charge that a 20 mV step of VCTRL
* draws over 35 whole tank periods from just before it (about three of the
* varactors' 3 ns gate-bias time constants), less that of 35 whole periods
* before the step; taken after the frequency window so it does not disturb it.
.param vreg=1.0
.param band=8
.param vctrl=0.5
.param tset=15n
.csparam tset={tset}
Vreg vreg 0 {vreg}
Vdd vdd 0 {vdd}
* control: held, then a 20 mV step at tset + 70 ns for the capacitance
Vc vctrl 0 pwl(0 {vctrl} {tset+70n} {vctrl} {tset+70.1n} {vctrl+0.02})
* band bits at 1.2 V logic: B = 8 B3 + 4 B2 + 2 B1 + B0
Vb0 b0 0 {vdd*(band - 2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vb2 b2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
Vb3 b3 0 {vdd*floor(band/8)}
I1 ib1 0 20u
I2 ib2 0 20u
Xt vdd vreg 0 vctrl b0 b1 b2 b3 ib1 ib2 ck ckb clkout tank
Ik xt.tn xt.tp pulse(0 46m 10p 2p 2p 16p 1)
* the kit's rppd of the vco's tap divider's lower leg (XRTB, w=0.5u l=24.5u), to read its current
Vrchk rchk 0 0.25
XRchk rchk 0 0 rppd w=0.5u l=24.5u
.include $ROOT/blocks/tank.spice
.option method=trap
.control
set num_threads=1
save vctrl i(vc) i(vrchk) xt.tp xt.tn xt.xvco.tl @n.xt.xvco.xmp1.nsg13_lv_pmos[ids] @n.xt.xvco.xmp2.nsg13_lv_pmos[ids]
let tstop = tset + 82n
* max step 5.2 ps: 50 steps a cycle up to 3.85 GHz, as every loop run of benches/deslo.py
tran 2p $&tstop 0 5.2p
let vd = v(xt.tp) - v(xt.tn)
let t1 = -1
let t2 = -1
meas tran t1 when vd=0 rise=1 td=$&tset
meas tran t2 when vd=0 rise=201 td=$&tset
if (t1 > tset) & (t2 > t1)
  let fosc = 200/(t2 - t1)/1e9
  echo "fosc_ghz = $&fosc"
  let ipair = @n.xt.xvco.xmp1.nsg13_lv_pmos[ids] + @n.xt.xvco.xmp2.nsg13_lv_pmos[ids]
  let rlow = mean(0.25/abs(i(vrchk)))
  let idiv = v(xt.xvco.tl)/rlow
  let vcm = (v(xt.tp) + v(xt.tn))/2
  let ip = -1
  let id = -1
  let vmx = -1
  let vmn = 1
  let cm = -1
  meas tran ip avg ipair from=$&t1 to=$&t2
  meas tran id avg idiv from=$&t1 to=$&t2
  meas tran vmx max vd from=$&t1 to=$&t2
  meas tran vmn min vd from=$&t1 to=$&t2
  meas tran cm avg vcm from=$&t1 to=$&t2
  if (ip > 0) & (id > 0)
    let itank = 1e3*(ip + id)
    echo "itank_ma = $&itank"
  end
  if (vmx > 0) & (vmn < 0) & (cm > 0)
    let vpp = vmx - vmn
    echo "vtank_pp_v = $&vpp"
    echo "vtank_cm_v = $&cm"
  end
  * the step's charge: the current of 35 whole tank periods that hold the step, less that
  * of 35 whole periods before it (whole periods, so the varactors' 2f current cancels)
  let tw1 = tset + 55n
  let tw2 = tset + 69n
  let ta = -1
  let tb = -1
  let tc = -1
  let tdd = -1
  meas tran ta when vd=0 rise=1 td=$&tw1
  meas tran tb when vd=0 rise=36 td=$&tw1
  meas tran tc when vd=0 rise=1 td=$&tw2
  meas tran tdd when vd=0 rise=36 td=$&tw2
  if (ta > tw1) & (tb > ta) & (tc > tw2) & (tdd > tc)
    let q1 = 0
    let q2 = 0
    meas tran q1 integ i(vc) from=$&ta to=$&tb
    meas tran q2 integ i(vc) from=$&tc to=$&tdd
    let cv = -(q2 - q1)/0.02*1e15
    if cv > 0
      echo "cvctrl_ff = $&cv"
    end
  end
else
  echo "osc_point: no 200 periods after $&tset s (no oscillation?)"
end
.endc
.end
