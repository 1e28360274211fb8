osc: loaded tank, 16 bands x 9 control points, and its start-up loop gain in every band
.param vreg=1.0
.param vref=0.9
.param grid=1
.csparam vreg={vreg}
.csparam vb={vdd}
.csparam grid={grid}
Vreg vreg 0 {vreg}
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vhi hi 0 {vdd}
* The start-up loop gain runs with SEARCH high, as the oscillator starts in the chip (the switch
* across the tail gate's filter closed, ptf at pt). The grid runs with SEARCH low, as in lock,
* since the model fitted to it runs the closed loop: ptf at pt plus its own leakage's offset
* through the filter's resistor (an operating point with the hold off gives each tank's offset).
* The mirror's node pt would take about 200 ns to drive ptf's 73 pF through 1/gm of XB7, so each
* tank's ptf is held there (0.1 S from a source at pt plus the offset) up to thold, while the
* tank starts, and let go before the first read (the filter's 100 us keeps it there). The band
* search itself sees the tank with SEARCH high, faster or slower by the offset's share (about
* 0.1 %, a seventh of a band step)
.param thold=100n
Vsrch search 0 {vdd}
Vhen hen 0 dc 0
Vdl0 dl0 0 dc 0
Vdl8 dl8 0 dc 0
Bhold0 xt0.xvco.ptf 0 I = v(hen) * (time < {thold}) * 0.1 * (v(xt0.xvco.ptf) - v(xt0.xvco.pt) - v(dl0))
Bhold8 xt8.xvco.ptf 0 I = v(hen) * (time < {thold}) * 0.1 * (v(xt8.xvco.ptf) - v(xt8.xvco.pt) - v(dl8))
* two tanks, B3 = 0 and 1; B2..B0 step through the gray code 0 1 3 2 6 7 5 4; VCTRL climbs
* 15 25 35 45 50 55 65 75 85 % of VREG in each band; holds 110 ns first, 2 ns a point, 4 ns at a
* band change, 5 ns where B1 turns off (written out below)
* first hold: the bias (vbp through 46 kohm, the varactor taps through 50 kohm) settles from start-up
Vc vctrl 0 pwl(0 {0.15*vreg} 110.000n {0.15*vreg} 110.020n {0.25*vreg} 112.000n {0.25*vreg} 112.020n {0.35*vreg} 
+ 114.000n {0.35*vreg} 114.020n {0.45*vreg} 116.000n {0.45*vreg} 116.020n {0.50*vreg} 118.000n {0.50*vreg} 
+ 118.020n {0.55*vreg} 120.000n {0.55*vreg} 120.020n {0.65*vreg} 122.000n {0.65*vreg} 122.020n {0.75*vreg} 
+ 124.000n {0.75*vreg} 124.020n {0.85*vreg} 126.000n {0.85*vreg} 126.020n {0.15*vreg} 130.000n {0.15*vreg} 
+ 130.020n {0.25*vreg} 132.000n {0.25*vreg} 132.020n {0.35*vreg} 134.000n {0.35*vreg} 134.020n {0.45*vreg} 
+ 136.000n {0.45*vreg} 136.020n {0.50*vreg} 138.000n {0.50*vreg} 138.020n {0.55*vreg} 140.000n {0.55*vreg} 
+ 140.020n {0.65*vreg} 142.000n {0.65*vreg} 142.020n {0.75*vreg} 144.000n {0.75*vreg} 144.020n {0.85*vreg} 
+ 146.000n {0.85*vreg} 146.020n {0.15*vreg} 150.000n {0.15*vreg} 150.020n {0.25*vreg} 152.000n {0.25*vreg} 
+ 152.020n {0.35*vreg} 154.000n {0.35*vreg} 154.020n {0.45*vreg} 156.000n {0.45*vreg} 156.020n {0.50*vreg} 
+ 158.000n {0.50*vreg} 158.020n {0.55*vreg} 160.000n {0.55*vreg} 160.020n {0.65*vreg} 162.000n {0.65*vreg} 
+ 162.020n {0.75*vreg} 164.000n {0.75*vreg} 164.020n {0.85*vreg} 166.000n {0.85*vreg} 166.020n {0.15*vreg} 
+ 170.000n {0.15*vreg} 170.020n {0.25*vreg} 172.000n {0.25*vreg} 172.020n {0.35*vreg} 174.000n {0.35*vreg} 
+ 174.020n {0.45*vreg} 176.000n {0.45*vreg} 176.020n {0.50*vreg} 178.000n {0.50*vreg} 178.020n {0.55*vreg} 
+ 180.000n {0.55*vreg} 180.020n {0.65*vreg} 182.000n {0.65*vreg} 182.020n {0.75*vreg} 184.000n {0.75*vreg} 
+ 184.020n {0.85*vreg} 186.000n {0.85*vreg} 186.020n {0.15*vreg} 190.000n {0.15*vreg} 190.020n {0.25*vreg} 
+ 192.000n {0.25*vreg} 192.020n {0.35*vreg} 194.000n {0.35*vreg} 194.020n {0.45*vreg} 196.000n {0.45*vreg} 
+ 196.020n {0.50*vreg} 198.000n {0.50*vreg} 198.020n {0.55*vreg} 200.000n {0.55*vreg} 200.020n {0.65*vreg} 
+ 202.000n {0.65*vreg} 202.020n {0.75*vreg} 204.000n {0.75*vreg} 204.020n {0.85*vreg} 206.000n {0.85*vreg} 
+ 206.020n {0.15*vreg} 210.000n {0.15*vreg} 210.020n {0.25*vreg} 212.000n {0.25*vreg} 212.020n {0.35*vreg} 
+ 214.000n {0.35*vreg} 214.020n {0.45*vreg} 216.000n {0.45*vreg} 216.020n {0.50*vreg} 218.000n {0.50*vreg} 
+ 218.020n {0.55*vreg} 220.000n {0.55*vreg} 220.020n {0.65*vreg} 222.000n {0.65*vreg} 222.020n {0.75*vreg} 
+ 224.000n {0.75*vreg} 224.020n {0.85*vreg} 226.000n {0.85*vreg} 226.020n {0.15*vreg} 231.000n {0.15*vreg} 
+ 231.020n {0.25*vreg} 233.000n {0.25*vreg} 233.020n {0.35*vreg} 235.000n {0.35*vreg} 235.020n {0.45*vreg} 
+ 237.000n {0.45*vreg} 237.020n {0.50*vreg} 239.000n {0.50*vreg} 239.020n {0.55*vreg} 241.000n {0.55*vreg} 
+ 241.020n {0.65*vreg} 243.000n {0.65*vreg} 243.020n {0.75*vreg} 245.000n {0.75*vreg} 245.020n {0.85*vreg} 
+ 247.000n {0.85*vreg} 247.020n {0.15*vreg} 251.000n {0.15*vreg} 251.020n {0.25*vreg} 253.000n {0.25*vreg} 
+ 253.020n {0.35*vreg} 255.000n {0.35*vreg} 255.020n {0.45*vreg} 257.000n {0.45*vreg} 257.020n {0.50*vreg} 
+ 259.000n {0.50*vreg} 259.020n {0.55*vreg} 261.000n {0.55*vreg} 261.020n {0.65*vreg} 263.000n {0.65*vreg} 
+ 263.020n {0.75*vreg} 265.000n {0.75*vreg} 265.020n {0.85*vreg} 267.000n {0.85*vreg})
Vb0 b0 b0x pwl(0 0 126.000n 0 126.020n {vdd} 166.000n {vdd} 166.020n 0 206.000n 0 206.020n {vdd} 247.000n {vdd} 247.020n 0)
Vb1 b1 b1x pwl(0 0 146.000n 0 146.020n {vdd} 226.000n {vdd} 226.020n 0)
Vb2 b2 b2x pwl(0 0 186.000n 0 186.020n {vdd})
* dc offsets on the bits, for the start-up runs only
Vb0x b0x 0 0
Vb1x b1x 0 0
Vb2x b2x 0 0
Xt0 vdd vreg 0 vctrl b0 b1 b2 0 i1a i2a vref search cka ckba outa tank
Xt8 vdd vreg 0 vctrl b0 b1 b2 hi i1b i2b vref search ckb ckbb outb tank
I1a i1a 0 20u
I2a i2a 0 20u
I1b i1b 0 20u
I2b i2b 0 20u
* kick: 46 mA for 16 ps, about the steady swing; ac: 1 A into each tank for its impedance
Ik0 xt0.tn xt0.tp pulse(0 46m 10p 2p 2p 16p 1) ac 1
Ik8 xt8.tn xt8.tp pulse(0 46m 10p 2p 2p 16p 1) ac 1
.include $ROOT/blocks/tank.spice
.option method=trap
.control
set num_threads=1
* start-up: small-signal loop gain at 15 % of VREG, every band:
* (gmn + k gmp)/2 against the loss (gmn + k gmp)/2 + Re(1/Z) at the tank's resonance, k the
* share of the swing that reaches the pmos gates
let sgain = vector(16)
let nbad = 0
foreach c 0 1 2 3 4 5 6 7
  let x0 = vb*({$c} - 2*floor({$c}/2))
  let x1 = vb*(floor({$c}/2) - 2*floor({$c}/4))
  let x2 = vb*floor({$c}/4)
  alter vb0x dc = $&x0
  alter vb1x dc = $&x1
  alter vb2x dc = $&x2
  op
  set gn0 = "$&@n.xt0.xvco.xmn1.nsg13_lv_nmos[gm]"
  set gp0 = "$&@n.xt0.xvco.xmp1.nsg13_lv_pmos[gm]"
  set gn8 = "$&@n.xt8.xvco.xmn1.nsg13_lv_nmos[gm]"
  set gp8 = "$&@n.xt8.xvco.xmp1.nsg13_lv_pmos[gm]"
  ac lin 701 2.6e9 4.3e9
  let y = 1/(v(xt0.tp) - v(xt0.tn))
  let yi = imag(y)
  let yr = real(y)
  let kr = real(v(xt0.xvco.gp1)/v(xt0.tn))
  let fr = -1
  let gr = 0
  let kp = 0
  meas ac fr when yi=0 cross=1
  meas ac gr find yr when yi=0 cross=1
  meas ac kp find kr when yi=0 cross=1
  let bb = {$c} + 0
  if (fr > 0) & (kp > 0)
    let gneg = ($gn0 + kp*$gp0)/2
    let sgain[bb] = gneg/(gneg + gr)
    let lg = sgain[bb]
    echo "startgain_b$&bb = $&lg"
  else
    echo "osc: no resonance for band $&bb in 2.6-4.3 GHz"
    let nbad = nbad + 1
  end
  let y = 1/(v(xt8.tp) - v(xt8.tn))
  let yi = imag(y)
  let yr = real(y)
  let kr = real(v(xt8.xvco.gp1)/v(xt8.tn))
  let fr = -1
  let gr = 0
  let kp = 0
  meas ac fr when yi=0 cross=1
  meas ac gr find yr when yi=0 cross=1
  meas ac kp find kr when yi=0 cross=1
  let bb = {$c} + 8
  if (fr > 0) & (kp > 0)
    let gneg = ($gn8 + kp*$gp8)/2
    let sgain[bb] = gneg/(gneg + gr)
    let lg = sgain[bb]
    echo "startgain_b$&bb = $&lg"
  else
    echo "osc: no resonance for band $&bb in 2.6-4.3 GHz"
    let nbad = nbad + 1
  end
  destroy
end
alter vb0x dc = 0
alter vb1x dc = 0
alter vb2x dc = 0
if nbad = 0
  let sgmin = vecmin(sgain)
  echo "startgain_min = $&sgmin"
end
if grid > 0
* the grid as in lock: SEARCH low, each tank's ptf held at pt plus its leakage offset
alter vsrch dc = 0
op
let dleak0 = v(xt0.xvco.ptf) - v(xt0.xvco.pt)
let dleak8 = v(xt8.xvco.ptf) - v(xt8.xvco.pt)
set dleak0 = "$&dleak0"
set dleak8 = "$&dleak8"
let dl0_mv = 1e3*dleak0
let dl8_mv = 1e3*dleak8
echo "osc_ptf_leak_mv_b0 = $&dl0_mv"
echo "osc_ptf_leak_mv_b8 = $&dl8_mv"
alter vdl0 dc = $dleak0
alter vdl8 dc = $dleak8
alter vhen dc = 1
save vctrl xt0.tp xt0.tn xt8.tp xt8.tn @n.xt8.xvco.xmt.nsg13_lv_pmos[ids] @n.xt8.xvco.xd1.nsg13_lv_pmos[ids] @n.xt8.xvco.xp2.nsg13_lv_pmos[ids] @n.xt8.xvco.xn5.nsg13_lv_nmos[ids] @n.xt8.xvco.xb7.nsg13_lv_pmos[ids]
* max step 5.2 ps: 50 steps a cycle up to 3.85 GHz
tran 2p 267.05n 0 5.2p
* measurement slots: band B2..B0 code, point index, end of hold
compose pct values 15 25 35 45 50 55 65 75 85
compose sg values 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 3 3 3 3 3 3 3 3 3 2 2 2 2 2 2 2 2 2 6 6 6 6 6 6 6 6 6 7 7 7 7 7 7 7 7 7 5 5 5 5 5 5 5 5 5 4 4 4 4 4 4 4 4 4
compose sk values 0 1 2 3 4 5 6 7 8 0 1 2 3 4 5 6 7 8 0 1 2 3 4 5 6 7 8 0 1 2 3 4 5 6 7 8 0 1 2 3 4 5 6 7 8 0 1 2 3 4 5 6 7 8 0 1 2 3 4 5 6 7 8 0 1 2 3 4 5 6 7 8
compose se values 1.1000e-07 1.1200e-07 1.1400e-07 1.1600e-07 1.1800e-07 1.2000e-07 1.2200e-07 1.2400e-07 1.2600e-07 1.3000e-07 1.3200e-07 1.3400e-07 1.3600e-07 1.3800e-07 1.4000e-07 1.4200e-07 1.4400e-07 1.4600e-07 1.5000e-07 1.5200e-07 1.5400e-07 1.5600e-07 1.5800e-07 1.6000e-07 1.6200e-07 1.6400e-07 1.6600e-07 1.7000e-07 1.7200e-07 1.7400e-07 1.7600e-07 1.7800e-07 1.8000e-07 1.8200e-07 1.8400e-07 1.8600e-07 1.9000e-07 1.9200e-07 1.9400e-07 1.9600e-07 1.9800e-07 2.0000e-07 2.0200e-07 2.0400e-07 2.0600e-07 2.1000e-07 2.1200e-07 2.1400e-07 2.1600e-07 2.1800e-07 2.2000e-07 2.2200e-07 2.2400e-07 2.2600e-07 2.3100e-07 2.3300e-07 2.3500e-07 2.3700e-07 2.3900e-07 2.4100e-07 2.4300e-07 2.4500e-07 2.4700e-07 2.5100e-07 2.5300e-07 2.5500e-07 2.5700e-07 2.5900e-07 2.6100e-07 2.6300e-07 2.6500e-07 2.6700e-07
* window: the last 1.3 ns of each hold, 3 whole periods of the differential tank voltage
let twin = 1.3e-9
* frequency grid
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
    meas tran t2 when vd=0 rise=4 td=$&td
    let bb = sg[$&s] + $b3
    let k = sk[$&s]
    let p = pct[$&k]
    if (t1 > td) & (t2 > t1) & (t2 < tend)
      let idx = bb*9 + k
      let fg[$&idx] = 3/(t2 - t1)/1e9
      let fv = fg[$&idx]
      echo "f_b{$&bb}_p{$&p} = $&fv"
    else
      echo "osc: no frequency for band $&bb at $&p %"
      let nbad = nbad + 1
    end
    let s = s + 1
  end
end
* per-band columns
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
* over the lock bands (25-75 % range meets 3.41-3.54 GHz): the five 10 % slopes from 25 to 75 %
  let lmin = 1e9
  let lmax = 0
  let lmm = 0
  let b = 0
  while b < 16
    if (f75[$&b] ge 3.41) & (f25[$&b] le 3.54)
      let kl = vector(5)
      let kl[0] = 1e3*(f35[$&b] - f25[$&b])/(0.1*vreg)
      let kl[1] = 1e3*(f45[$&b] - f35[$&b])/(0.1*vreg)
      let kl[2] = 1e3*(f55[$&b] - f45[$&b])/(0.1*vreg)
      let kl[3] = 1e3*(f65[$&b] - f55[$&b])/(0.1*vreg)
      let kl[4] = 1e3*(f75[$&b] - f65[$&b])/(0.1*vreg)
      if vecmin(kl) < lmin
        let lmin = vecmin(kl)
      end
      if vecmax(kl) > lmax
        let lmax = vecmax(kl)
      end
      if vecmax(kl)/mean(kl) > lmm
        let lmm = vecmax(kl)/mean(kl)
      end
    end
    let b = b + 1
  end
  echo "kvco_lock_min_mhz_per_v = $&lmin"
  echo "kvco_lock_max_mhz_per_v = $&lmax"
  echo "kvco_lock_maxmean = $&lmm"
end
* vco current, swing and common mode: band 8 at 50 %
let vd = v(xt8.tp) - v(xt8.tn)
let tend = se[4]
let td = tend - twin
let t1 = -1
let t2 = -1
meas tran t1 when vd=0 rise=1 td=$&td
meas tran t2 when vd=0 rise=4 td=$&td
if (t1 > td) & (t2 > t1) & (t2 < tend)
  * tail and the four bias branches: all the vco draws from VREG
  let ivco = abs(@n.xt8.xvco.xmt.nsg13_lv_pmos[ids]) + abs(@n.xt8.xvco.xd1.nsg13_lv_pmos[ids]) + abs(@n.xt8.xvco.xp2.nsg13_lv_pmos[ids]) + abs(@n.xt8.xvco.xn5.nsg13_lv_nmos[ids]) + abs(@n.xt8.xvco.xb7.nsg13_lv_pmos[ids])
  let vcm = (v(xt8.tp) + v(xt8.tn))/2
  let ip = -1
  let vmx = -1
  let vmn = 1
  let cm = -1
  meas tran ip avg ivco from=$&t1 to=$&t2
  meas tran vmx max vd from=$&t1 to=$&t2
  meas tran vmn min vd from=$&t1 to=$&t2
  meas tran cm avg vcm from=$&t1 to=$&t2
  if (ip > 0) & (vmx > 0) & (vmn < 0) & (cm > 0)
    let itank = 1e3*ip
    let vpp = vmx - vmn
    echo "itank_ma = $&itank"
    echo "vtank_pp_v = $&vpp"
    echo "vtank_cm_v = $&cm"
  end
end
if nbad > 0
  echo "osc: $&nbad points failed; no summary printed"
end
end
.endc
.end
