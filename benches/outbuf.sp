outbuf bench: the buffer on a stand-in tank, driving the spine
* Runs: 3.41 and 3.54 GHz; 3.41 GHz at VDD -20/+20 mV (delay_ps_per_v). The cell runs on VDD alone:
* VDD is the corner's, or vsup where given (a crossing below the range of --vdd, e.g. ss's ripple
* trough: --set vsup=1.12); i_ma is the current from VDD.
.param fin=3.41e9
.param amp=0.35
.param vcm=0.5
.param vsup=0
.param dvdd=0
.param nset=300
.param cell=12f
* stand-in tank: the coil, a tuning capacitance per side and a current drive
.param wt={6.283185307*fin}
.param ct={2/(wt*wt*2n) - 40f - 10f - cell}
.param rpd={1/(4.36/(wt*2n)^2 + 1/13.2k + 1/40k)}
.param i0={2*amp/rpd}
VDD vdd 0 {(vsup > 0 ? vsup : vdd) + dvdd}
IIB2 ib2 0 20u
VCM vcm 0 {vcm}
Xcoil tp tn 0 coil
CTP tp 0 {ct}
CTN tn 0 {ct}
RBP tp vcm 20k
RBN tn vcm 20k
ITK tn tp SIN(0 {i0} {fin})
CWP tp 0 10f
CWN tn 0 10f
VAP tp tpb 0
VAN tn tnb 0
X1 vdd 0 ib2 tpb tnb out outbuf
CWO out 0 5f
X2 out far 0 spine
VPF pf 0 {fin}
VPS ps 0 {nset}
VPV pv 0 {vsup}
.option method=trap
.control
set num_threads=1
set nmeas = 40
set nrs = 200
set wduty = 50
set wtr = 0
set wtf = 0
set wi = 0
set wc = 0
set wcn = 0
set nok = 0
set toglo = 0
set idx = 0
* vsup: 0 (the corner's VDD) or a supply within 1.0-1.4 V; anything else runs nothing
op
let vs = v(pv)
set bad = 0
if (vs ne 0) & ((vs lt 1.0) | (vs gt 1.4))
  echo "error: vsup = $&vs V: give 0 (the corner's VDD) or a supply within 1.0-1.4 V"
  set bad = 1
end
foreach lab 3p41 3p54 lo hi
  if $bad = 1
    break
  end
  alterparam fin = 3.41e9
  alterparam dvdd = 0
  if $idx = 1
    alterparam fin = 3.54e9
  end
  if $idx = 2
    alterparam dvdd = -0.02
  end
  if $idx = 3
    alterparam dvdd = 0.02
  end
  let nx = $idx + 1
  set id = $idx
  set idx = $&nx
  reset
  op
  let x = v(pf)
  set fc = $&x
  let x = v(vdd)
  set vd0 = $&x
  let x = v(ps)
  set nst = $&x
  let tin = 1/$fc
  let tmax = tin/50
  let tstep = tin/$nrs
  let tstop = ($nst + $nmeas)*tin
  tran $&tstep $&tstop 0 $&tmax
  let tin = 1/$fc
  let t0 = $nst*tin
  let t1 = ($nst + $nmeas)*tin
  let idd = -i(VDD)
  let iav = 1e99
  meas tran iav avg idd from=$&t0 to=$&t1
  set ia = $&iav
* the window on a uniform grid
  linearize v(far) v(tp) v(tn) v(tpb) v(tnb) i(VAP) i(VAN)
  let iav = $ia
  let vd0 = $vd0
  let tin = 1/$fc
  let w = 2*pi*$fc
  let vh = vd0/2
  let h = tin/$nrs
  let nl = length(time)
  let k1 = nl - 1
  let k0 = k1 - $nmeas*$nrs
  let ka = k0 + 1
  let kb = k1 - 1
  let tt = time[k0,kb]
  let far = v(far)
  let f0 = far[k0,kb]
  let f1 = far[ka,k1]
  let vd = v(tp) - v(tn)
* one full swing at far (0.25 -> 0.75 vdd) per input cycle
  let up = (f0 lt 0.75*vd0) & (f1 ge 0.75*vd0)
  let dn = (f0 gt 0.25*vd0) & (f1 le 0.25*vd0)
  let nup = mean(up)*length(up)
  let ndn = mean(dn)*length(dn)
  let tog = (abs(nup - $nmeas) lt 0.5) & (abs(ndn - $nmeas) lt 0.5)
  echo "toggles_ok_$lab = $&tog"
  let vmax = vecmax(far[k0,k1])
  let vmin = vecmin(far[k0,k1])
  let vpp = vmax - vmin
* mean crossing times through a level over the window
  let s0 = vd[k0,kb]
  let s1 = vd[ka,k1]
  let c = (s0 lt 0) & (s1 ge 0)
  let tkr = mean(c*(tt + h*(-s0)/((s1 - s0)*c + 1 - c)))/(mean(c) + (mean(c) eq 0))
  let c = (s0 gt 0) & (s1 le 0)
  let tkf = mean(c*(tt + h*s0/((s0 - s1)*c + 1 - c)))/(mean(c) + (mean(c) eq 0))
  let s0 = f0 - vh
  let s1 = f1 - vh
  let c = (s0 lt 0) & (s1 ge 0)
  let tfr = mean(c*(tt + h*(-s0)/((s1 - s0)*c + 1 - c)))/(mean(c) + (mean(c) eq 0))
  let c = (s0 gt 0) & (s1 le 0)
  let tff = mean(c*(tt + h*s0/((s0 - s1)*c + 1 - c)))/(mean(c) + (mean(c) eq 0))
  let s0 = f0 - vmin - 0.1*vpp
  let s1 = f1 - vmin - 0.1*vpp
  let c = (s0 lt 0) & (s1 ge 0)
  let r10 = mean(c*(tt + h*(-s0)/((s1 - s0)*c + 1 - c)))/(mean(c) + (mean(c) eq 0))
  let c = (s0 gt 0) & (s1 le 0)
  let f10 = mean(c*(tt + h*s0/((s0 - s1)*c + 1 - c)))/(mean(c) + (mean(c) eq 0))
  let s0 = f0 - vmin - 0.9*vpp
  let s1 = f1 - vmin - 0.9*vpp
  let c = (s0 lt 0) & (s1 ge 0)
  let r90 = mean(c*(tt + h*(-s0)/((s1 - s0)*c + 1 - c)))/(mean(c) + (mean(c) eq 0))
  let c = (s0 gt 0) & (s1 le 0)
  let f90 = mean(c*(tt + h*s0/((s0 - s1)*c + 1 - c)))/(mean(c) + (mean(c) eq 0))
  let x = r90 - r10
  let trs = (x - tin*floor(x/tin))*1e12
  let x = f10 - f90
  let tfs = (x - tin*floor(x/tin))*1e12
* delay from the tank's crossing to far through vdd/2, folded into one period
  let x = tfr - tkr
  let dr = (x - tin*floor(x/tin))*1e12
  let x = tff - tkf
  let df = (x - tin*floor(x/tin))*1e12
  let x = tff - tfr
  let duty = 100*(x - tin*floor(x/tin))/tin
* capacitance on each tank side from the fundamentals of its voltage and current
  let cw = cos(w*tt)
  let sw = sin(w*tt)
  let vr = mean(v(tpb)[k0,kb]*cw)
  let vi = -mean(v(tpb)[k0,kb]*sw)
  let ir = mean(i(VAP)[k0,kb]*cw)
  let ii = -mean(i(VAP)[k0,kb]*sw)
  let cin = (ii*vr - ir*vi)/(vr*vr + vi*vi)/w*1e15
  let vr = mean(v(tnb)[k0,kb]*cw)
  let vi = -mean(v(tnb)[k0,kb]*sw)
  let ir = mean(i(VAN)[k0,kb]*cw)
  let ii = -mean(i(VAN)[k0,kb]*sw)
  let cinn = (ii*vr - ir*vi)/(vr*vr + vi*vi)/w*1e15
  let pk = sqrt(mean(vd[k0,kb]*cw)^2 + mean(vd[k0,kb]*sw)^2)
  let ima = iav*1e3
* supply slope: delay change over the 40 mV between the low and the high run, folded to
* within half a period, rise and fall, the larger magnitude
  if $id = 2
    set drlo = $&dr
    set dflo = $&df
    set toglo = $&tog
  end
  if ($id = 3) & ($toglo > 0.5) & (tog > 0.5)
    let dvs = 0.04
    let x = dr - $drlo
    let sr = (x - tin*1e12*floor(x/(tin*1e12) + 0.5))/dvs
    let x = df - $dflo
    let sf = (x - tin*1e12*floor(x/(tin*1e12) + 0.5))/dvs
    let ws = abs(sr)
    if abs(sf) > ws
      let ws = abs(sf)
    end
    echo "delay_rise_ps_per_v = $&sr"
    echo "delay_fall_ps_per_v = $&sf"
    echo "delay_ps_per_v = $&ws"
  end
  if $id < 2
    echo "tank_pk_v_$lab = $&pk"
    if (iav < 1e98) & (tog > 0.5)
      echo "delay_rise_ps_$lab = $&dr"
      echo "delay_fall_ps_$lab = $&df"
      let x = $nok + 1
      set nok = $&x
      echo "i_ma_$lab = $&ima"
      echo "cin_tp_ff_$lab = $&cin"
      echo "cin_tn_ff_$lab = $&cinn"
      echo "far_vpp_v_$lab = $&vpp"
      echo "trise_ps_$lab = $&trs"
      echo "tfall_ps_$lab = $&tfs"
      echo "duty_pct_$lab = $&duty"
      if abs(duty - 50) > abs($wduty - 50)
        set wduty = $&duty
      end
      if trs > $wtr
        set wtr = $&trs
      end
      if tfs > $wtf
        set wtf = $&tfs
      end
      if ima > $wi
        set wi = $&ima
      end
      if cin > $wc
        set wc = $&cin
      end
      if cinn > $wcn
        set wcn = $&cinn
      end
    end
  end
end
if $nok = 2
  echo "duty_pct = $wduty"
  echo "trise_ps = $wtr"
  echo "tfall_ps = $wtf"
  echo "i_ma = $wi"
  echo "cin_tp_ff = $wc"
  echo "cin_tn_ff = $wcn"
end
.endc
.end
