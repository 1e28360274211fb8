loop_band: the loaded tank in one band, control at 15 25 35 45 50 55 65 75 85 % of vreg
* holds as the oscillator bench's: 5 ns at the first point, 2.5 ns at each later one;
* the frequency from 4 whole periods of the tank's voltage in the last 1.6 ns of each hold
.param vreg=1.0
.param vref=0.9
.param iq1=20u
.param iq2=20u
.param band=8
.csparam vreg={vreg}
Vreg vreg 0 {vreg}
Vref vref 0 {vref}
Vdd vdd 0 {vdd}
Vc vctrl 0 pwl(0 {0.15*vreg} 5.0n {0.15*vreg} 5.020n {0.25*vreg} 7.5n {0.25*vreg} 7.520n {0.35*vreg}
+ 10.0n {0.35*vreg} 10.020n {0.45*vreg} 12.5n {0.45*vreg} 12.520n {0.5*vreg} 15.0n {0.5*vreg}
+ 15.020n {0.55*vreg} 17.5n {0.55*vreg} 17.520n {0.65*vreg} 20.0n {0.65*vreg} 20.020n {0.75*vreg}
+ 22.5n {0.75*vreg} 22.520n {0.85*vreg})
Vb0 b0 0 {vdd*(band - 2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vb2 b2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
Vb3 b3 0 {vdd*floor(band/8)}
I1 ib1 0 {iq1}
I2 ib2 0 {iq2}
* SEARCH low, as in lock (the loop bench's band is the closed loop's): ptf at pt plus its own
* leakage's offset through the filter's resistor (an operating point with the hold off gives it);
* the mirror's node would take about 200 ns to drive ptf's 73 pF through 1/gm of XB7, which this
* 25 ns run has not: ptf is held there (0.1 S from a source at pt plus the offset) throughout
Vsrch search 0 0
Vhen hen 0 dc 0
Vdl dl 0 dc 0
Bhold xtank.xvco.ptf 0 I = v(hen) * 0.1 * (v(xtank.xvco.ptf) - v(xtank.xvco.pt) - v(dl))
Xtank vdd vreg 0 vctrl b0 b1 b2 b3 ib1 ib2 vref search ck ckb clkout tank
Ik xtank.tn xtank.tp pulse(0 46m 10p 2p 2p 16p 1)   ; 0.9 V across the tank, about its swing
.include $ROOT/blocks/tank.spice
.option method=trap
.control
set num_threads=1
op
let dleak = v(xtank.xvco.ptf) - v(xtank.xvco.pt)
set dleak = "$&dleak"
let dleak_mv = 1e3*dleak
echo "band_ptf_leak_mv = $&dleak_mv"
alter vdl dc = $dleak
alter vhen dc = 1
save xtank.tp xtank.tn
tran 2p 25n 0 5.2p
compose pct values 15 25 35 45 50 55 65 75 85
compose se values 5.0e-9 7.5e-9 10.0e-9 12.5e-9 15.0e-9 17.5e-9 20.0e-9 22.5e-9 25.0e-9
let vd = v(xtank.tp) - v(xtank.tn)
let k = 0
while k < 9
  let tend = se[$&k]
  let td = tend - 1.6e-9
  let t1 = -1
  let t2 = -1
  meas tran t1 when vd=0 rise=1 td=$&td
  meas tran t2 when vd=0 rise=5 td=$&td
  let p = pct[$&k]
  if (t1 > td) & (t2 > t1) & (t2 < tend)
    let f = 4/(t2 - t1)/1e9
    echo "f_p{$&p} = $&f"
  else
    echo "loop_band: no frequency at $&p %"
  end
  let k = k + 1
end
.endc
.end
