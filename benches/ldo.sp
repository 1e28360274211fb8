ldo bench: bias and regulator on a corner's supply, with the loop's load
.param rsup=0.5
.param vmin=1.12
.param rip=20m
.param iq_load=12m
* the loop's own draw on VREG (the caller sets it from the same run's block currents)
.param iq_draw=5.0m
.param isw=2m
* dconly=1: the dc points alone (a bench that needs VREG only, as handoff does)
.param dconly=0
.csparam vddc={vdd}
.csparam vminc={vmin}
.csparam rsupc={rsup}
.csparam ripc={rip}
.csparam iqc={iq_load}
.csparam iqdc={iq_draw}
.csparam dconlyc={dconly}
* supply: ideal source behind the package and grid (rsup), ripple on it in the transient
VSRC vsrc 0 dc {vdd} ac 0
VRIP vsup vsrc dc 0 sin(0 0 5meg 0 0 0)
RSUP vsup vdd {rsup}
VML vdd vddl dc 0
* enables from the sequencer's 1.2 V gates
VENBI enbi 0 dc 0 pwl(0 {vdd} 100n {vdd} 110n 0)
VENLI enli 0 dc 0 pwl(0 {vdd} 1100n {vdd} 1110n 0)
XIB1 enb enbi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XIB2 enb enbi 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XIL1 enl enli vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XIL2 enl enli 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XB vdd 0 enb vref ib1 ib2 bias
XL vddl 0 enl vref vreg ldo
* a first guess for the operating points: the bias's core has a state without current
.nodeset v(vref)=0.9 v(vreg)=1.0
* the start-up's load: a resistor drawing 6 mA at 1 V (a sink of fixed current would pull VREG
* below VSS while the regulator is off); open (1 Tohm) in every other part
RLS vreg 0 1e12
* the loop's load: a dc sink and the dividers' and detector's pulses at 150 MHz, taken with
* their mean (isw x 1.6 / 6.6667) off: the operating points (dc value 0) carry the transients'
* mean load, so that no step of the mean load starts with the pulses
ILOAD vreg 0 dc 0
ISW vreg 0 dc 0 pulse({-isw*1.6/6.6667} {isw - isw*1.6/6.6667} 1n 0.1n 0.1n 1.5n 6.6667n)
* the loop gain's two current injections: into FB inside the cell, and into VREG
IFB 0 xl.fb dc 0 ac 0
IVR 0 vreg dc 0 ac 0
* IB1 and IB2 into their consumers' diodes
XD1 ib1d ib1d vreg vreg sg13_lv_pmos w=4u l=0.5u ng=1
XD2 ib2d ib2d vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
* IB1 and IB2 read through 0 V sources, as 1 V per A on nib1, nib2 for the noise budget
VIB1 ib1d ib1 dc 0
VIB2 ib2d ib2 dc 0
HIB1 nib1 0 VIB1 1
HIB2 nib2 0 VIB2 1
.option method=trap
.control
set num_threads=1
* ---- enables high, supply at the corner's VDD on the pin ----
alter VENBI dc = 0
alter VENLI dc = 0
* enables high also at t = 0, should an operating point fall back on a transient
alter @VENBI[pwl] = [ 0 0 1 0 ]
alter @VENLI[pwl] = [ 0 0 1 0 ]
alter VSRC dc = $&vddc + 12.3m*$&rsupc
* ---- noise at 6 mA ----
alter ILOAD dc = 6m
alter VSRC ac = 1
noise v(vreg) VSRC dec 20 10k 2Meg
setplot noise1
let nv = onoise_spectrum*1e9
let f = real(frequency)
let n10k = vecmax(nv*(abs(f-10e3) lt 0.01*10e3))
let n100k = vecmax(nv*(abs(f-100e3) lt 0.01*100e3))
let n1m = vecmax(nv*(abs(f-1e6) lt 0.01*1e6))
let n2m = vecmax(nv*(abs(f-2e6) lt 0.01*2e6))
let nmax = vecmax(nv)
echo "noise_10k_nv = $&n10k"
echo "noise_100k_nv = $&n100k"
echo "noise_1m_nv = $&n1m"
echo "noise_2m_nv = $&n2m"
echo "noise_max_nv = $&nmax"
* ---- noise spectra for the noise budget (model/budget.py), 6 mA, 10 kHz-100 MHz: VREG, VREF at
* the tank's input, IB1 and IB2 into their consumers (A per root Hz as V on nib1, nib2) ----
set wr_singlescale
set wr_vecnames
option numdgt=8
noise v(vreg) VSRC dec 10 10k 100Meg
setplot noise3
wrdata noise_vreg.dat onoise_spectrum
noise v(vref) VSRC dec 10 10k 100Meg
setplot noise5
wrdata noise_vref.dat onoise_spectrum
noise v(nib1) VSRC dec 10 10k 100Meg
setplot noise7
wrdata noise_ib1.dat onoise_spectrum
noise v(nib2) VSRC dec 10 10k 100Meg
setplot noise9
wrdata noise_ib2.dat onoise_spectrum
echo "ldo.sp: noise spectra written: noise_vreg.dat noise_vref.dat noise_ib1.dat noise_ib2.dat"
alter VSRC ac = 0
* ---- dc points: 0 mA, the loop's draw (iq_draw), 6 and 12 mA, at the corner's VDD on the pin
* and at vmin. X's margin: the least of vds - vdss (the kit model's own saturation voltage) of
* the amplifier's two output devices on X, XMN6 (to VSS) and XMP3 (to VDD). The pass device
* XMP: its vds - vdss and gm/gds, printed as figures at vmin (12 mA and the draw) ----
set xml = ( )
foreach ks 1 2
  foreach kl 1 2 3 4
    let ild = 0
    set nm = "0ma"
    if $kl = 2
      let ild = iqdc
      set nm = "draw"
    end
    if $kl = 3
      let ild = 6m
      set nm = "6ma"
    end
    if $kl = 4
      let ild = 12m
      set nm = "12ma"
    end
    let vset = vddc + (ild + 0.3m)*rsupc
    if $ks = 2
      let vset = vminc + (ild + 0.3m)*rsupc
      set nm = vmin_{$nm}
    end
    alter ILOAD dc = ild
    alter VSRC dc = vset
    set ilds = "$&ild"
    op
    let vr = v(vreg)
    let vp = v(vdd)
    let vx = v(xl.x)
    let mxn = @n.xl.xmn6.nsg13_lv_nmos[vds] - @n.xl.xmn6.nsg13_lv_nmos[vdss]
    let mxp = @n.xl.xmp3.nsg13_lv_pmos[vds] - @n.xl.xmp3.nsg13_lv_pmos[vdss]
    let mx = mxn
    if mxp < mxn
      let mx = mxp
    end
    set xml = ( $xml $&mx )
    let vg = v(xl.gate)
    let mpa = @n.xl.xmp.nsg13_lv_pmos[vds] - @n.xl.xmp.nsg13_lv_pmos[vdss]
    let gpa = @n.xl.xmp.nsg13_lv_pmos[gm]/@n.xl.xmp.nsg13_lv_pmos[gds]
    * the ground current: the cell's supply current less the load's (the divider and IB1's
    * consumer on VREG count as the cell's)
    let igr = (i(VML) - $ilds)*1e3
    echo "ldo.sp: $nm: VDD pin $&vp V, VREG $&vr V, X $&vx V, GATE $&vg V; vds - vdss XMN6 $&mxn V, XMP3 $&mxp V, pass $&mpa V; pass gm/gds $&gpa; ground current $&igr mA"
    echo "iground_{$nm}_ma = $&igr"
    if $ks = 2
      if $kl > 1
        if $kl <> 3
          echo "pass_margin_{$nm}_v = $&mpa"
          echo "pass_gm_gds_{$nm} = $&gpa"
        end
      end
    end
    echo "vreg_{$nm}_v = $&vr"
    echo "x_margin_{$nm}_v = $&mx"
    if $kl = 1
      if $ks = 1
        let iq = i(VML)*1e3
        echo "iq_ma = $&iq"
      end
    end
    if $kl = 4
      if $ks = 1
        echo "vdd_pin_v = $&vp"
      else
        echo "vdd_pin_vmin_v = $&vp"
      end
    end
  end
end
* the least margin only when it was read at all eight points (a device missing from the cell
* leaves its point out, and the bench says so)
if $#xml = 8
  let xmmin = 1000
  foreach v $xml
    if $v < xmmin
      let xmmin = $v
    end
  end
  echo "x_margin_min_v = $&xmmin"
else
  echo "ldo.sp: X's margin read at $#xml of 8 points; no x_margin_min_v"
end
if $&dconlyc > 0
  echo "ldo.sp: dc points only (dconly=1): no supply rejection, loop gain, start-up or ripple run"
  quit
end
* ---- supply rejection, VREG over the VDD pin: 12 mA and the loop's draw, at the corner's VDD
* and at vmin ----
alter VSRC ac = 1
foreach ki 1 2 3 4
  let ild = 12m
  let vset = vddc + (ild + 0.3m)*rsupc
  set pn = psrr
  if $ki = 2
    let vset = vminc + (ild + 0.3m)*rsupc
    set pn = psrr_vmin
  end
  if $ki = 3
    let ild = iqdc
    let vset = vddc + (ild + 0.3m)*rsupc
    set pn = psrr_draw
  end
  if $ki = 4
    let ild = iqdc
    let vset = vminc + (ild + 0.3m)*rsupc
    set pn = psrr_vmin_draw
  end
  alter ILOAD dc = ild
  alter VSRC dc = vset
  ac dec 20 10 10Meg
  let ps = -db(v(vreg)/v(vdd))
  let fr = real(frequency)
  let pdc = ps[0]
  let p1m = vecmax(ps*(abs(fr-1e6) lt 0.01*1e6))
  let p10m = vecmax(ps*(abs(fr-1e7) lt 0.01*1e7))
  let pmin = vecmin(ps)
  echo "{$pn}_dc_db = $&pdc"
  echo "{$pn}_1m_db = $&p1m"
  echo "{$pn}_10m_db = $&p10m"
  echo "{$pn}_min_db = $&pmin"
  ac lin 1 5Meg 5Meg
  let p5m = -db(v(vreg)/v(vdd))
  echo "{$pn}_5m_db = $&p5m"
end
alter VSRC ac = 0
* ---- loop gain at 0 mA, the loop's draw, 6 and 12 mA, at the corner's VDD and at vmin ----
* The loop runs VREG -> divider -> FB -> amplifier -> pass -> VREG. Two ac runs inject a current,
* one into FB (inside the cell, IFB) and one into VREG (IVR), and give the two-node impedance
* matrix Z of (FB, VREG); Y = inverse(Z). The divider's top resistor is the only path from VREG
* to FB, passive and reciprocal (y12), so the active path from FB to VREG is y21 - y12, and its
* return ratio, the loop gain with the amplifier's input loading kept, is
*   T = y12 (y12 - y21) / (y11 y22 - y12^2)
* (an ac source in series with VREF, as before, also moves the amplifier's common mode and its
* bias line, and read margins up to 45 degrees high). Every downward crossing of |T| = 1 is a
* crossover; the margin is the least over them.
set nocross = 0
set pmmin = 1000
foreach ks 1 2
  foreach kl 1 2 3 4
    let ild = 0
    set nm = "0ma"
    if $kl = 2
      let ild = iqdc
      set nm = "draw"
    end
    if $kl = 3
      let ild = 6m
      set nm = "6ma"
    end
    if $kl = 4
      let ild = 12m
      set nm = "12ma"
    end
    let vset = vddc + (ild + 0.3m)*rsupc
    if $ks = 2
      let vset = vminc + (ild + 0.3m)*rsupc
      set nm = vmin_{$nm}
    end
    alter ILOAD dc = ild
    alter VSRC dc = vset
    alter IFB ac = 1
    alter IVR ac = 0
    ac dec 40 1k 1G
    let z11 = v(xl.fb)
    let z21 = v(vreg)
    set pa = $curplot
    alter IFB ac = 0
    alter IVR ac = 1
    ac dec 40 1k 1G
    let z12 = v(xl.fb)
    let z22 = v(vreg)
    let z11 = {$pa}.z11
    let z21 = {$pa}.z21
    let dz = z11*z22 - z12*z21
    let y11 = z22/dz
    let y12 = -z12/dz
    let y21 = -z21/dz
    let y22 = z11/dz
    let t = y12*(y12 - y21)/(y11*y22 - y12*y12)
    let tdb = db(t)
    let tph = cph(t)*180/pi
    let np = length(tdb)
    let t0 = mag(t[0])
    let k = 1
    let nc = 0
    let pmc = 1000
    let fcc = 0
    while k < np
      if tdb[k] < 0
        if tdb[k-1] >= 0
          let fr = (tdb[k-1])/(tdb[k-1] - tdb[k])
          let fc = real(frequency[k-1]) + fr*(real(frequency[k]) - real(frequency[k-1]))
          let phc = tph[k-1] + fr*(tph[k] - tph[k-1])
          * the margin 180 + phase, read within (-180, 180] degrees (negative: unstable)
          let pmk = 180 + phc - 360*floor((360 + phc)/360)
          if nc = 0
            let fcc = fc
          end
          if pmk < pmc
            let pmc = pmk
          end
          let nc = nc + 1
        end
      end
      let k = k + 1
    end
    if nc > 0
      echo "ldo.sp: $nm: |T| at 1 kHz $&t0, first unity gain $&fcc Hz, $&nc crossing(s), least phase margin $&pmc deg"
      echo "pm_{$nm}_deg = $&pmc"
      if pmc < $pmmin
        set pmmin = "$&pmc"
      end
    else
      echo "ldo.sp: $nm: no unity-gain crossing found"
      set nocross = 1
    end
    alter IVR ac = 0
  end
end
if $nocross = 0
  echo "pm_deg = $pmmin"
end
* ---- start-up: EN_BIAS at 105 ns, EN_LDO at 1105 ns, 6 mA (a 166.7 ohm resistor) with the
* pulses, supply at vmin ----
alter VSRC dc = $&vminc + 12.3m*$&rsupc
alter ILOAD dc = 0
alter RLS = 166.667
alter @VENBI[pwl] = [ 0 $&vddc 100n $&vddc 110n 0 ]
alter @VENLI[pwl] = [ 0 $&vddc 1100n $&vddc 1110n 0 ]
op
let vfin = v(vreg)
set vfin_s = "$&vfin"
tran 0.2n 3.2u 0 0.5n
* the cell's supply current: its peak (the start's inrush) and its largest value over the last
* 100 ns before EN_LDO (bias running, regulator off); VREG's overshoot over its final value
let ild = abs(i(VML))*1e3
let wen = time gt 1105n
let woff = (time gt 1000n) and (time lt 1100n)
let ipk = vecmax(ild)
let ioff = vecmax(ild*woff)
let ovs = (vecmax(v(vreg)*wen) - $vfin_s)*1e3
echo "start_idd_peak_ma = $&ipk"
echo "en_low_idd_ma = $&ioff"
echo "start_overshoot_mv = $&ovs"
let bad = abs(v(vreg) - $vfin_s) gt 0.01*$vfin_s
let tb = time*bad
let tlast = vecmax(tb)
let tstop = vecmax(time)
if tlast < tstop - 0.5u
  let st = (tlast - 1105n)*1e6
  echo "vreg_settle_us = $&st"
else
  echo "ldo.sp: VREG not settled within the run; no vreg_settle_us"
end
alter RLS = 1e12
* ---- 5 MHz ripple, rip amplitude (peak) on the supply at the corner's VDD, with the pulses:
* at iq_load (12 mA: ripple_5mhz_gain ...) and at the loop's draw iq_draw (ripple_5mhz_draw_gain ...).
* Each transient starts at its own operating point (ripple zero at t = 0, the mean load on); the
* offset of VREG's mean over the first 5 MHz period of the window from that point, and the
* drift between the window's first and last periods, are printed ----
alter @VENBI[pwl] = [ 0 0 1 0 ]
alter @VENLI[pwl] = [ 0 0 1 0 ]
alter @VRIP[sin] = [ 0 $&ripc 5meg 0 0 0 ]
foreach ki 1 2
  let ild = iqc
  set sx = "5mhz"
  set sv = "pp"
  if $ki = 2
    let ild = iqdc
    set sx = "5mhz_draw"
    set sv = "draw_pp"
  end
  alter ILOAD dc = ild
  alter VSRC dc = vddc + (ild + 0.3m)*rsupc
  op
  let vop = v(vreg)
  set vop_s = "$&vop"
  tran 0.1n 1.2u 0.4u 0.1n
  linearize v(vreg) v(vdd) v(xl.gate) v(xl.x)
  let w5 = 2*pi*5e6
  let tt5 = time
  let vr = v(vreg)
  let vd = v(vdd)
  let npt = length(tt5) - 1
  let vr = vr[0,npt-1]
  let vd = vd[0,npt-1]
  let tt5 = tt5[0,npt-1]
  let ppr = (vecmax(vr) - vecmin(vr))*1e3
  let nper = floor(npt/4)
  let mfirst = mean(vr[0,nper-1])
  let mlast = mean(vr[npt-nper,npt-1])
  let off = (mfirst - $vop_s)*1e3
  let dft = (mlast - mfirst)*1e3
  * VREG's, the pin's, the pass gate's and X's 5 MHz components: a least-squares fit of a
  * constant, a straight line and the 5 MHz sine and cosine over the window's four whole periods
  * (slow settling, of the lag node or VREF, would leak into a plain DFT's 5 MHz bin); with the
  * window centred, the cosine is orthogonal to the line and the sine is not: wc and ws are
  * the cosine's and sine's weights, phasor = mean(wc v) - j mean(ws v)
  let tm = tt5 - mean(tt5)
  let cs = cos(w5*tt5)
  let sn = sin(w5*tt5)
  let stt = mean(tm*tm)
  let sts = mean(tm*sn)
  let sss = mean(sn*sn)
  let wc = cs/mean(cs*cs)
  let ws = (stt*sn - sts*tm)/(stt*sss - sts*sts)
  let vgt = v(xl.gate)
  let vxt = v(xl.x)
  let vgt = vgt[0,npt-1]
  let vxt = vxt[0,npt-1]
  let zd = mean(wc*vd) - j(mean(ws*vd))
  let zr = mean(wc*vr) - j(mean(ws*vr))
  let zg = mean(wc*vgt) - j(mean(ws*vgt))
  let zx = mean(wc*vxt) - j(mean(ws*vxt))
  let mr = mag(zr)
  let md = mag(zd)
  let g5 = mr/md
  let zrp = ph(zr/zd)*180/pi
  let zgm = mag(zg/zd)
  let zgp = ph(zg/zd)*180/pi
  let zxm = mag(zx/zd)
  let zxp = ph(zx/zd)*180/pi
  echo "ldo.sp: $sx: 5 MHz components over VDD's: VREG $&g5 at $&zrp deg, GATE $&zgm at $&zgp deg, X $&zxm at $&zxp deg"
  let r5 = 2*mr*1e3
  let d5 = 2*md*1e3
  echo "ripple_{$sx}_gain = $&g5"
  echo "ripple_{$sx}_vreg_mvpp = $&r5"
  echo "ripple_{$sx}_vdd_mvpp = $&d5"
  echo "vreg_ripple_{$sv}_mv = $&ppr"
  echo "ripple_{$sx}_start_mv = $&off"
  echo "ripple_{$sx}_drift_mv = $&dft"
end
.endc
.end
