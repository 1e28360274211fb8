cml_div2 bench: the divider on a stand-in tank, loaded by the divider path's clock inputs
.param vreg=1.0
.param fin=3.5e9
.param amp=0.35
.param vcm=0.5
.param cell=12f
* stand-in tank: the coil, a tuning capacitance per side and a current drive
.param wt={6.283185307*fin}
.param ct={2/(wt*wt*2n) - 40f - 10f - cell}
.param rpd={1/(4.36/(wt*2n)^2 + 1/13.2k + 1/40k)}
.param i0={2*amp/rpd}
VREG vreg 0 {vreg}
VREGL vregl 0 {vreg}
VDD vdd 0 {vdd}
IIB1 ib1 0 20u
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
X1 vreg 0 ib1 tpb tnb ck ckb cml_div2
* next stage: clock gate (open), retiming flop, wires
XG vregl 0 ck vdd ckg ckgate
XRT vregl 0 0 ck ckb q qd retime
CWK ck 0 10f
CWKB ckb 0 10f
CWG ckg 0 5f
VPF pf 0 {fin}
.option method=trap
.control
set num_threads=1
set nset = 40
set ncount = 50
set nrs = 200
set idx = 0
foreach lab 3p0 3p2 3p8 4p0 nom
  if $idx = 0
    alterparam fin = 3.0e9
  end
  if $idx = 1
    alterparam fin = 3.2e9
  end
  if $idx = 2
    alterparam fin = 3.8e9
  end
  if $idx = 3
    alterparam fin = 4.0e9
  end
  if $idx = 4
    alterparam fin = 3.5e9
  end
  set id = $idx
  let nx = $idx + 1
  set idx = $&nx
  reset
  op
  let x = v(pf)
  set fc = $&x
  let x = v(vreg)
  set vr = $&x
  let tin = 1/$fc
  let tmax = tin/50
  let tstep = tin/$nrs
  let tstop = ($nset + $ncount)*tin
  tran $&tstep $&tstop 0 $&tmax
  let tin = 1/$fc
  let t0 = $nset*tin
  let t1 = ($nset + $ncount)*tin
  let ivr = -i(VREG)
  let iav = 1e99
  meas tran iav avg ivr from=$&t0 to=$&t1
  set ia = $&iav
  linearize v(ck) v(ckb) v(tp) v(tn) v(tpb) v(tnb) i(VAP) i(VAN) v(x1.s) v(x1.sb)
  let vr = $vr
  let tin = 1/$fc
  let w = 2*pi*$fc
  let h = tin/$nrs
  let nl = length(time)
  let k1 = nl - 1
  let k0 = k1 - $ncount*$nrs
  let ka = k0 + 1
  let kb = k1 - 1
  let tt = time[k0,kb]
* one full ck swing (0.2 -> 0.8 vreg) per two input cycles
  let ok = 1
  foreach sig ck ckb
    let y = v($sig)
    let y0 = y[k0,kb]
    let y1 = y[ka,k1]
    let nu = mean((y0 lt 0.8*vr) & (y1 ge 0.8*vr))*length(y0)
    let nd = mean((y0 gt 0.2*vr) & (y1 le 0.2*vr))*length(y0)
    echo "note: fin $fc: $sig rises $&nu falls $&nd over $ncount input cycles"
    if (abs(nu - $ncount/2) gt 0.5) | (abs(nd - $ncount/2) gt 0.5)
      let ok = 0
    end
  end
  if $id < 4
    echo "divides_ok_$lab = $&ok"
  end
  if ($id = 4) & (ok > 0.5)
    let ima = $ia*1e3
    echo "i_ma = $&ima"
* mean crossing times over the window
    let vh = vr/2
    let ck0 = v(ck)[k0,kb] - vh
    let ck1 = v(ck)[ka,k1] - vh
    let c = (ck0 lt 0) & (ck1 ge 0)
    let tcr = mean(c*(tt + h*(-ck0)/((ck1 - ck0)*c + 1 - c)))/(mean(c) + (mean(c) eq 0))
    let c = (ck0 gt 0) & (ck1 le 0)
    let tcf = mean(c*(tt + h*ck0/((ck0 - ck1)*c + 1 - c)))/(mean(c) + (mean(c) eq 0))
    let kb0 = v(ckb)[k0,kb] - vh
    let kb1 = v(ckb)[ka,k1] - vh
    let c = (kb0 gt 0) & (kb1 le 0)
    let tbf = mean(c*(tt + h*kb0/((kb0 - kb1)*c + 1 - c)))/(mean(c) + (mean(c) eq 0))
    let c = (kb0 lt 0) & (kb1 ge 0)
    let tbr = mean(c*(tt + h*(-kb0)/((kb1 - kb0)*c + 1 - c)))/(mean(c) + (mean(c) eq 0))
    let vd = v(tp) - v(tn)
    let s0 = vd[k0,kb]
    let s1 = vd[ka,k1]
    let c = (s0 gt 0) & (s1 le 0)
    let tkf = mean(c*(tt + h*s0/((s0 - s1)*c + 1 - c)))/(mean(c) + (mean(c) eq 0))
    let nk = mean(c)*length(c)
    let vs = v(x1.s) - v(x1.sb)
    let s0 = vs[k0,kb]
    let s1 = vs[ka,k1]
    let c = (s0 lt 0) & (s1 ge 0)
    let tsr = mean(c*(tt + h*(-s0)/((s1 - s0)*c + 1 - c)))/(mean(c) + (mean(c) eq 0))
    let ns = mean(c)*length(c)
    let tck = 2*tin
    let x = tcf - tcr
    let duty = 100*(x - tck*floor(x/tck))/tck
    let x = tbr - tbf
    let bduty = 100*(1 - (x - tck*floor(x/tck))/tck)
    let x = tbf - tcr + tck/2
    let skew = (x - tck*floor(x/tck) - tck/2)*1e12
* delay: tank falling (the slave opens) to the slave's crossing, then to ck rising;
* the means of the tank's crossings (every input cycle) and the slave's (every other)
* differ by their counts
    let x = tsr - tkf - tin*((ns - 1) - (nk - 1)/2)
    let d1 = x - tin*floor(x/tin)
    let x = tcr - tsr
    let d2 = x - tck*floor(x/tck)
    let tpd = (d1 + d2)*1e12
    echo "ck_duty_pct = $&duty"
    echo "ckb_duty_pct = $&bduty"
    echo "ck_skew_ps = $&skew"
    echo "tpd_ps = $&tpd"
    let vpp = vecmax(v(ck)[k0,k1]) - vecmin(v(ck)[k0,k1])
    echo "ck_vpp_v = $&vpp"
* capacitance on each tank side from the fundamentals of its voltage and current
    let cw = cos(w*tt)
    let sw = sin(w*tt)
    let vre = mean(v(tpb)[k0,kb]*cw)
    let vim = -mean(v(tpb)[k0,kb]*sw)
    let ire = mean(i(VAP)[k0,kb]*cw)
    let iim = -mean(i(VAP)[k0,kb]*sw)
    let cin = (iim*vre - ire*vim)/(vre*vre + vim*vim)/w*1e15
    echo "cin_tp_ff = $&cin"
    let vre = mean(v(tnb)[k0,kb]*cw)
    let vim = -mean(v(tnb)[k0,kb]*sw)
    let ire = mean(i(VAN)[k0,kb]*cw)
    let iim = -mean(i(VAN)[k0,kb]*sw)
    let cin = (iim*vre - ire*vim)/(vre*vre + vim*vim)/w*1e15
    echo "cin_tn_ff = $&cin"
    let pk = sqrt(mean(vd[k0,kb]*cw)^2 + mean(vd[k0,kb]*sw)^2)
    echo "tank_pk_v = $&pk"
  end
end
.endc
.end
