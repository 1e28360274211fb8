osc_point: loaded tank at one band and one control voltage
.param vreg=1.0
.param vref=0.9
.param iq1=20u
.param iq2=20u
.param band=8
.param vctrl=0.5
.param tset=15n
.param dvreg=0.02
* search: SEARCH's level. 0, as in lock: the switch across the tail gate's filter open; the tail
* gate ptf starts where lock leaves it, at pt plus its own leakage's offset through the filter's
* resistor (its time constant, about 100 us, far beyond the run): the operating point gives the
* offset with the hold off, and the hold (0.1 S from a source at pt + that offset) keeps ptf there
* while the tank starts and its bias settles, up to thold. 1, as in the band search: the switch
* closed, no hold
.param search=0
.param thold={tset}
.csparam search={search}
.csparam tset={tset}
.csparam dvreg={dvreg}
* VREG steps by dvreg at tset + 50 ns (pushing, VCTRL held); VCTRL by 20 mV at tset + 96 ns (cvctrl)
Vreg vreg 0 pwl(0 {vreg} {tset+50n} {vreg} {tset+50.1n} {vreg+dvreg})
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vc vctrl 0 pwl(0 {vctrl} {tset+96n} {vctrl} {tset+96.1n} {vctrl+0.02})
Vsrch search 0 {search*vdd}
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
* kick: 46 mA for 16 ps, about the steady swing
Ik xt.tn xt.tp pulse(0 46m 10p 2p 2p 16p 1)
.include $ROOT/blocks/tank.spice
.option method=trap
.control
set num_threads=1
* the tail gate's leakage offset at the operating point (hold off), then the hold on in lock
op
let dleak = v(xt.xvco.ptf) - v(xt.xvco.pt)
set dleak = "$&dleak"
let dleak_mv = 1e3*dleak
echo "ptf_leak_mv = $&dleak_mv"
if search = 0
  alter vdl dc = $&dleak
  alter vhen dc = 1
end
save vreg vctrl i(vc) xt.tp xt.tn xt.xvco.pt xt.xvco.ptf @n.xt.xvco.xmt.nsg13_lv_pmos[ids] @n.xt.xvco.xd1.nsg13_lv_pmos[ids] @n.xt.xvco.xp2.nsg13_lv_pmos[ids] @n.xt.xvco.xn5.nsg13_lv_nmos[ids] @n.xt.xvco.xb7.nsg13_lv_pmos[ids] xt.xvco.x xt.xvco.th xt.xvco.tl xt.xvco.vbp
let tstop = tset + 108n
* max step 5.2 ps: 50 steps a cycle up to 3.85 GHz
tran 2p $&tstop 0 5.2p
let vd = v(xt.tp) - v(xt.tn)
let t1 = -1
let t2 = -1
meas tran t1 when vd=0 rise=1 td=$&tset
meas tran t2 when vd=0 rise=151 td=$&tset
let tlim = tset + 50n
if (t1 > tset) & (t2 > t1) & (t2 < tlim)
  let fosc = 150/(t2 - t1)/1e9
  echo "fosc_ghz = $&fosc"
  * vco current from VREG: the tail and the four bias branches
  let ivco = abs(@n.xt.xvco.xmt.nsg13_lv_pmos[ids]) + abs(@n.xt.xvco.xd1.nsg13_lv_pmos[ids]) + abs(@n.xt.xvco.xp2.nsg13_lv_pmos[ids]) + abs(@n.xt.xvco.xn5.nsg13_lv_nmos[ids]) + abs(@n.xt.xvco.xb7.nsg13_lv_pmos[ids])
  let vcm = (v(xt.tp) + v(xt.tn))/2
  let ip = -1
  let vmx = -1
  let vmn = 1
  let cm = -1
  meas tran ip avg ivco from=$&t1 to=$&t2
  meas tran vmx max vd from=$&t1 to=$&t2
  meas tran vmn min vd from=$&t1 to=$&t2
  meas tran cm avg vcm from=$&t1 to=$&t2
  if ip > 0
    let itank = 1e3*ip
    echo "itank_ma = $&itank"
  end
  * the tail gate's start offset over the first window: ptf less pt (less its leakage offset in lock)
  let dpt = v(xt.xvco.ptf) - v(xt.xvco.pt) - (1 - search)*$dleak
  let dptw = 0
  meas tran dptw avg dpt from=$&t1 to=$&t2
  let dptw = 1e3*dptw
  echo "ptf_start_mv = $&dptw"
  if (vmx > 0) & (vmn < 0) & (cm > 0)
    let vpp = vmx - vmn
    echo "vtank_pp_v = $&vpp"
    echo "vtank_cm_v = $&cm"
  end
  * pushing: 100 periods from 15 ns after the VREG step
  let tw0 = tset + 62n
  let tp1 = -1
  let tp2 = -1
  meas tran tp1 when vd=0 rise=1 td=$&tw0
  meas tran tp2 when vd=0 rise=101 td=$&tw0
  let tlim = tset + 96n
  if (tp1 > tw0) & (tp2 > tp1) & (tp2 < tlim)
    let fpush = 100/(tp2 - tp1)/1e9
    let push = (fpush - fosc)*1e3/dvreg
    echo "push_mhz_per_v = $&push"
  else
    echo "osc_point: no 100 periods after the VREG step"
  end
  * cvctrl: the charge that the 20 mV step draws over 35 whole periods from just before it,
  * less that of 35 whole periods before it (whole periods: the varactors' 2f current cancels)
  let tw1 = tset + 81n
  let tw2 = tset + 95n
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
  echo "osc_point: no 150 periods within 50 ns after $&tset s (no oscillation?)"
end
.endc
.end
