osc: loaded-tank oscillator bench (design review R5): 16 bands x 9 control points
* The tank parent (vco + coil + cml_div2 + outbuf + spine + wire loads) at
* the deck's VREG, ideal 20 uA sinks on IB1 and IB2, VDD = {vdd}.
* Two tanks run side by side: Xt0 with B3 = 0 and Xt8 with B3 = 1. On
* both, B2..B0 step through the Gray sequence 0 1 3 2 6 7 5 4 (one bit a
* step, so B2 never switches off and B1 once). Within each band the control
* voltage steps up through 15 25 35 45 50 55 65 75 85 % of vreg; it goes
* back to 15 % with the band change. Every band is swept the same way, so
* the varactors' gate-bias lag is the same at each point of every band.
* Each tank is kicked at 10 ps by a 16 ps, 46 mA differential current pulse
* (0.9 V across the tank, about its steady swing), so every run starts the
* same way. Holds: first point 5.0 ns (start-up and the varactors' 3 ns
* gate-bias settling), every later point 2.5 ns, plus 5.0 ns at a band
* change (the 0.7 V control return) and 6.0 ns where B1 switches off (the
* bank's weak pull-ups recharge the switch nodes). Frequency: 4 whole
* periods between the first and fifth rising zero crossings of the differential tank voltage in the
* last 1.6 ns of each hold (5 crossings need at most 1.56 ns at 3.2 GHz).
* The varactors' gate bias (3 ns) lags the staircase: the grid reads about
* 0.03 % (1 MHz) below the settled frequency, the same at every point; for
* 0.001 % at one point use benches/osc_point.sp.
*
* Prints f_bB_pP (GHz) for B = 0..15 and P in the list above, then
* fosc_low_ghz, fosc_high_ghz, band_overlap_min_pct, band_step_min_pct,
* band_step_max_pct, window_cover_pct, kvco_25/50/75_mhz_per_v (the band
* whose 50 % point is nearest 3.475 GHz), kvco_min/max_mhz_per_v and
* kvco_ratio (all bands at 25, 50, 75 %), kvco_lock_min/max_mhz_per_v (the
* bands whose 25-75 % range meets 3.41-3.54 GHz), itank_ma (vco from VREG:
* the PMOS pair plus the varactor tap divider, band 8 at 50 %), vtank_pp_v
* and vtank_cm_v (same point).
* Definitions: step(B) = 100 (f_B - f_B+1) / f_B+1 at 50 %; overlap(B) =
* 100 (f_B+1(85 %) - f_B(15 %)) / f_B(15 %); Kvco(25) = (f35 - f15) / (0.2
* vreg), Kvco(50) = (f55 - f45) / (0.1 vreg), Kvco(75) = (f85 - f65) / (0.2 vreg).
.param vreg=1.0
.csparam vreg={vreg}
Vreg vreg 0 {vreg}
Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
* control voltage and band bits B0..B2 (schedule written out from the holds above)
Vc vctrl 0 pwl(0 {0.15*vreg} 5.0n {0.15*vreg} 5.020n {0.25*vreg} 7.5n {0.25*vreg} 7.520n {0.35*vreg} 10.0n {0.35*vreg}
+ 10.020n {0.45*vreg} 12.5n {0.45*vreg} 12.520n {0.5*vreg} 15.0n {0.5*vreg} 15.020n {0.55*vreg} 17.5n {0.55*vreg}
+ 17.520n {0.65*vreg} 20.0n {0.65*vreg} 20.020n {0.75*vreg} 22.5n {0.75*vreg} 22.520n {0.85*vreg} 25.0n {0.85*vreg}
+ 25.020n {0.15*vreg} 32.5n {0.15*vreg} 32.520n {0.25*vreg} 35.0n {0.25*vreg} 35.020n {0.35*vreg} 37.5n {0.35*vreg}
+ 37.520n {0.45*vreg} 40.0n {0.45*vreg} 40.020n {0.5*vreg} 42.5n {0.5*vreg} 42.520n {0.55*vreg} 45.0n {0.55*vreg}
+ 45.020n {0.65*vreg} 47.5n {0.65*vreg} 47.520n {0.75*vreg} 50.0n {0.75*vreg} 50.020n {0.85*vreg} 52.5n {0.85*vreg}
+ 52.520n {0.15*vreg} 60.0n {0.15*vreg} 60.020n {0.25*vreg} 62.5n {0.25*vreg} 62.520n {0.35*vreg} 65.0n {0.35*vreg}
+ 65.020n {0.45*vreg} 67.5n {0.45*vreg} 67.520n {0.5*vreg} 70.0n {0.5*vreg} 70.020n {0.55*vreg} 72.5n {0.55*vreg}
+ 72.520n {0.65*vreg} 75.0n {0.65*vreg} 75.020n {0.75*vreg} 77.5n {0.75*vreg} 77.520n {0.85*vreg} 80.0n {0.85*vreg}
+ 80.020n {0.15*vreg} 87.5n {0.15*vreg} 87.520n {0.25*vreg} 90.0n {0.25*vreg} 90.020n {0.35*vreg} 92.5n {0.35*vreg}
+ 92.520n {0.45*vreg} 95.0n {0.45*vreg} 95.020n {0.5*vreg} 97.5n {0.5*vreg} 97.520n {0.55*vreg} 100.0n {0.55*vreg}
+ 100.020n {0.65*vreg} 102.5n {0.65*vreg} 102.520n {0.75*vreg} 105.0n {0.75*vreg} 105.020n {0.85*vreg} 107.5n {0.85*vreg}
+ 107.520n {0.15*vreg} 115.0n {0.15*vreg} 115.020n {0.25*vreg} 117.5n {0.25*vreg} 117.520n {0.35*vreg} 120.0n {0.35*vreg}
+ 120.020n {0.45*vreg} 122.5n {0.45*vreg} 122.520n {0.5*vreg} 125.0n {0.5*vreg} 125.020n {0.55*vreg} 127.5n {0.55*vreg}
+ 127.520n {0.65*vreg} 130.0n {0.65*vreg} 130.020n {0.75*vreg} 132.5n {0.75*vreg} 132.520n {0.85*vreg} 135.0n {0.85*vreg}
+ 135.020n {0.15*vreg} 142.5n {0.15*vreg} 142.520n {0.25*vreg} 145.0n {0.25*vreg} 145.020n {0.35*vreg} 147.5n {0.35*vreg}
+ 147.520n {0.45*vreg} 150.0n {0.45*vreg} 150.020n {0.5*vreg} 152.5n {0.5*vreg} 152.520n {0.55*vreg} 155.0n {0.55*vreg}
+ 155.020n {0.65*vreg} 157.5n {0.65*vreg} 157.520n {0.75*vreg} 160.0n {0.75*vreg} 160.020n {0.85*vreg} 162.5n {0.85*vreg}
+ 162.520n {0.15*vreg} 171.0n {0.15*vreg} 171.020n {0.25*vreg} 173.5n {0.25*vreg} 173.520n {0.35*vreg} 176.0n {0.35*vreg}
+ 176.020n {0.45*vreg} 178.5n {0.45*vreg} 178.520n {0.5*vreg} 181.0n {0.5*vreg} 181.020n {0.55*vreg} 183.5n {0.55*vreg}
+ 183.520n {0.65*vreg} 186.0n {0.65*vreg} 186.020n {0.75*vreg} 188.5n {0.75*vreg} 188.520n {0.85*vreg} 191.0n {0.85*vreg}
+ 191.020n {0.15*vreg} 198.5n {0.15*vreg} 198.520n {0.25*vreg} 201.0n {0.25*vreg} 201.020n {0.35*vreg} 203.5n {0.35*vreg}
+ 203.520n {0.45*vreg} 206.0n {0.45*vreg} 206.020n {0.5*vreg} 208.5n {0.5*vreg} 208.520n {0.55*vreg} 211.0n {0.55*vreg}
+ 211.020n {0.65*vreg} 213.5n {0.65*vreg} 213.520n {0.75*vreg} 216.0n {0.75*vreg} 216.020n {0.85*vreg})
Vb0 b0 0 pwl(0 0 25.0n 0 25.020n {vdd} 80.0n {vdd} 80.020n 0 135.0n 0
+ 135.020n {vdd} 191.0n {vdd} 191.020n 0)
Vb1 b1 0 pwl(0 0 52.5n 0 52.520n {vdd} 162.5n {vdd} 162.520n 0)
Vb2 b2 0 pwl(0 0 107.5n 0 107.520n {vdd})
Xt0 vdd vreg 0 vctrl b0 b1 b2 0 i1a i2a cka ckba outa tank
Xt8 vdd vreg 0 vctrl b0 b1 b2 hi i1b i2b ckb ckbb outb tank
I1a i1a 0 20u
I2a i2a 0 20u
I1b i1b 0 20u
I2b i2b 0 20u
Ik0 xt0.tn xt0.tp pulse(0 46m 10p 2p 2p 16p 1)
Ik8 xt8.tn xt8.tp pulse(0 46m 10p 2p 2p 16p 1)
* the kit's rppd of the vco's tap divider's lower leg (XRTB, w=0.5u l=24.5u), to read its current
Vrchk rchk 0 0.25
XRchk rchk 0 0 rppd w=0.5u l=24.5u
.include $ROOT/blocks/tank.spice
.option method=trap
.control
set num_threads=1
save vctrl i(vrchk) xt0.tp xt0.tn xt8.tp xt8.tn xt8.xvco.tl @n.xt8.xvco.xmp1.nsg13_lv_pmos[ids] @n.xt8.xvco.xmp2.nsg13_lv_pmos[ids]
* max step 5.2 ps: 50 steps a cycle up to 3.85 GHz, as every loop run of benches/deslo.py
tran 2p 218.55n 0 5.2p
* measurement slots: band B2..B0 code, point index (into pct), end of hold
compose pct values 15 25 35 45 50 55 65 75 85
compose sg values 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 3 3 3 3 3 3 3 3 3 2 2 2 2 2 2 2 2 2 6 6 6 6 6 6 6 6 6 7 7 7 7 7 7 7 7 7 5 5 5 5 5 5 5 5 5 4 4 4 4 4 4 4 4 4
compose sk values 0 1 2 3 4 5 6 7 8 0 1 2 3 4 5 6 7 8 0 1 2 3 4 5 6 7 8 0 1 2 3 4 5 6 7 8 0 1 2 3 4 5 6 7 8 0 1 2 3 4 5 6 7 8 0 1 2 3 4 5 6 7 8 0 1 2 3 4 5 6 7 8
compose se values 5.0e-9 7.5e-9 10.0e-9 12.5e-9 15.0e-9 17.5e-9 20.0e-9 22.5e-9 25.0e-9 32.5e-9 35.0e-9 37.5e-9 40.0e-9 42.5e-9 45.0e-9 47.5e-9 50.0e-9 52.5e-9 60.0e-9 62.5e-9 65.0e-9 67.5e-9 70.0e-9 72.5e-9 75.0e-9 77.5e-9 80.0e-9 87.5e-9 90.0e-9 92.5e-9 95.0e-9 97.5e-9 100.0e-9 102.5e-9 105.0e-9 107.5e-9 115.0e-9 117.5e-9 120.0e-9 122.5e-9 125.0e-9 127.5e-9 130.0e-9 132.5e-9 135.0e-9 142.5e-9 145.0e-9 147.5e-9 150.0e-9 152.5e-9 155.0e-9 157.5e-9 160.0e-9 162.5e-9 171.0e-9 173.5e-9 176.0e-9 178.5e-9 181.0e-9 183.5e-9 186.0e-9 188.5e-9 191.0e-9 198.5e-9 201.0e-9 203.5e-9 206.0e-9 208.5e-9 211.0e-9 213.5e-9 216.0e-9 218.5e-9
let twin = 1.6e-9
* ---- frequency grid
let fg = vector(144)
let nbad = 0
foreach b3 0 8
  let vd = v(xt{$b3}.tp) - v(xt{$b3}.tn)
  let s = 0
  while s < 72
    let tend = se[$&s]
    let td = tend - twin
    let t1 = -1
    let t2 = -1
    meas tran t1 when vd=0 rise=1 td=$&td
    meas tran t2 when vd=0 rise=5 td=$&td
    let bb = sg[$&s] + $b3
    let k = sk[$&s]
    let p = pct[$&k]
    if (t1 > td) & (t2 > t1) & (t2 < tend)
      let idx = bb*9 + k
      let fg[$&idx] = 4/(t2 - t1)/1e9
      let fv = fg[$&idx]
      echo "f_b{$&bb}_p{$&p} = $&fv"
    else
      echo "osc: no frequency for band $&bb at $&p %"
      let nbad = nbad + 1
    end
    let s = s + 1
  end
end
* ---- per-band columns
let f15 = vector(16)
let f25 = vector(16)
let f35 = vector(16)
let f45 = vector(16)
let f50 = vector(16)
let f55 = vector(16)
let f65 = vector(16)
let f75 = vector(16)
let f85 = vector(16)
let b = 0
while b < 16
  let i0 = b*9
  let f15[$&b] = fg[$&i0]
  let i0 = b*9 + 1
  let f25[$&b] = fg[$&i0]
  let i0 = b*9 + 2
  let f35[$&b] = fg[$&i0]
  let i0 = b*9 + 3
  let f45[$&b] = fg[$&i0]
  let i0 = b*9 + 4
  let f50[$&b] = fg[$&i0]
  let i0 = b*9 + 5
  let f55[$&b] = fg[$&i0]
  let i0 = b*9 + 6
  let f65[$&b] = fg[$&i0]
  let i0 = b*9 + 7
  let f75[$&b] = fg[$&i0]
  let i0 = b*9 + 8
  let f85[$&b] = fg[$&i0]
  let b = b + 1
end
if nbad = 0
* range, overlap and step
  let fosc_low = vecmin(f15)
  let fosc_high = vecmax(f85)
  echo "fosc_low_ghz = $&fosc_low"
  echo "fosc_high_ghz = $&fosc_high"
  let ovl = vector(15)
  let stp = vector(15)
  let b = 0
  while b < 15
    let b1 = b + 1
    let ovl[$&b] = 100*(f85[$&b1] - f15[$&b])/f15[$&b]
    let stp[$&b] = 100*(f50[$&b] - f50[$&b1])/f50[$&b1]
    let b = b + 1
  end
  let ovlmin = vecmin(ovl)
  let stpmin = vecmin(stp)
  let stpmax = vecmax(stp)
  echo "band_overlap_min_pct = $&ovlmin"
  echo "band_step_min_pct = $&stpmin"
  echo "band_step_max_pct = $&stpmax"
* lock-window cover: 3.41-3.54 GHz on a 0.1 MHz grid against the bands' 25-75 % ranges
  let xw = 3.41 + vector(1301)*1e-4
  let cov = 0*xw
  let b = 0
  while b < 16
    let cov = cov + (xw ge f25[$&b])*(xw le f75[$&b])
    let b = b + 1
  end
  let cover = 100*mean(cov gt 0)
  echo "window_cover_pct = $&cover"
* Kvco (MHz/V) at 25, 50, 75 % of every band
  let k25 = 1e3*(f35 - f15)/(0.2*vreg)
  let k50 = 1e3*(f55 - f45)/(0.1*vreg)
  let k75 = 1e3*(f85 - f65)/(0.2*vreg)
  let bn = 0
  let dn = 1e9
  let b = 0
  while b < 16
    let d = abs(f50[$&b] - 3.475)
    if d < dn
      let dn = d
      let bn = b
    end
    let b = b + 1
  end
  let kv25 = k25[$&bn]
  let kv50 = k50[$&bn]
  let kv75 = k75[$&bn]
  echo "osc: Kvco band is $&bn"
  echo "kvco_25_mhz_per_v = $&kv25"
  echo "kvco_50_mhz_per_v = $&kv50"
  echo "kvco_75_mhz_per_v = $&kv75"
  let kmin = 1e9
  let kmax = 0
  let b = 0
  while b < 16
    if k25[$&b] < kmin
      let kmin = k25[$&b]
    end
    if k50[$&b] < kmin
      let kmin = k50[$&b]
    end
    if k75[$&b] < kmin
      let kmin = k75[$&b]
    end
    if k25[$&b] > kmax
      let kmax = k25[$&b]
    end
    if k50[$&b] > kmax
      let kmax = k50[$&b]
    end
    if k75[$&b] > kmax
      let kmax = k75[$&b]
    end
    let b = b + 1
  end
  let kmean = (mean(k25) + mean(k50) + mean(k75))/3
  let kratio = kmax/kmean
  echo "kvco_min_mhz_per_v = $&kmin"
  echo "kvco_max_mhz_per_v = $&kmax"
  echo "kvco_ratio = $&kratio"
* the same over the lock bands: 25-75 % range meets 3.41-3.54 GHz
  let lmin = 1e9
  let lmax = 0
  let b = 0
  while b < 16
    if (f75[$&b] ge 3.41) & (f25[$&b] le 3.54)
      let kl = vector(3)
      let kl[0] = k25[$&b]
      let kl[1] = k50[$&b]
      let kl[2] = k75[$&b]
      if vecmin(kl) < lmin
        let lmin = vecmin(kl)
      end
      if vecmax(kl) > lmax
        let lmax = vecmax(kl)
      end
    end
    let b = b + 1
  end
  echo "kvco_lock_min_mhz_per_v = $&lmin"
  echo "kvco_lock_max_mhz_per_v = $&lmax"
end
* ---- current, swing and common mode: band 8 (Xt8, first band) at 50 % (whole periods)
let vd = v(xt8.tp) - v(xt8.tn)
let tend = se[4]
let td = tend - twin
let t1 = -1
let t2 = -1
meas tran t1 when vd=0 rise=1 td=$&td
meas tran t2 when vd=0 rise=5 td=$&td
if (t1 > td) & (t2 > t1) & (t2 < tend)
  let ipair = @n.xt8.xvco.xmp1.nsg13_lv_pmos[ids] + @n.xt8.xvco.xmp2.nsg13_lv_pmos[ids]
  let vcm = (v(xt8.tp) + v(xt8.tn))/2
  let rlow = mean(0.25/abs(i(vrchk)))
  let idiv = v(xt8.xvco.tl)/rlow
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
  if (ip > 0) & (id > 0) & (vmx > 0) & (vmn < 0) & (cm > 0)
    let itank = 1e3*(ip + id)
    let vpp = vmx - vmn
    echo "itank_ma = $&itank"
    echo "vtank_pp_v = $&vpp"
    echo "vtank_cm_v = $&cm"
  end
end
if nbad > 0
  echo "osc: $&nbad points failed; no summary printed"
end
.endc
.end
