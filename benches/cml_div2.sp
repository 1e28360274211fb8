cml_div2 bench: CML divide-by-2 on an ideal differential sine from the tank
* An ideal differential sine (common mode vcm, peak amp on each side) stands
* for the tank; 20 fF loads CK and CKB (ckgate, retime, wire); the bias
* block's 20 uA sink is an ideal current source out of IB1.
* Figures (numbers only; a figure whose measure failed is not printed):
*   divides_ok_3p0, _3p2, _3p8, _4p0  1 when, over 200 input cycles after
*       40 to settle, CK and CKB each make exactly 100 full swings (a rise
*       through 0.8 VREG after a fall through 0.2 VREG), else 0
*   at fin (default 3.5 GHz):
*   i_ma          mean current from VREG (the IB1 mirror included)
*   cin_ff        capacitance per tank side, from the quadrature part of
*                 INP's current at fin
*   ck_duty_pct   CK high time over its period, at VREG/2
*   ckb_duty_pct  the same for CKB
*   ck_skew_ps    CKB falling minus CK rising crossing of VREG/2
*   tpd_ps        input falling differential zero crossing (INN goes high,
*                 the slave opens) to the CK rise it causes, through VREG/2
*                 (found through the slave's output, so a delay longer than
*                 an input cycle is not folded)
*   ck_vpp_v      CK swing over the window
.param vreg=1.0
.param fin=3.5e9
.param vcm=0.5
.param amp=0.35
VREG vreg 0 {vreg}
IIB1 ib1 0 20u
VINP inp 0 SIN({vcm} {amp} {fin} 0 0 0)
VINN inn 0 SIN({vcm} {amp} {fin} 0 0 180)
VPAR pamp 0 {amp}
VPFN pfin 0 {fin*1e-9}
X1 vreg 0 ib1 inp inn ck ckb cml_div2
CLCK ck 0 20f
CLCKB ckb 0 20f
.option method=trap
.control
set num_threads=1
op
let a = v(pamp)
let fnom = v(pfin)*1e9
let vr = v(vreg)
set amp = $&a
set fnom = $&fnom
set vr = $&vr
set nset = 40
set ncount = 200

* ---- divide check at four frequencies: CK and CKB sampled 50 times an
* input cycle (linearized); a full swing is a rise through 0.8 VREG and a
* fall through 0.2 VREG, and the window holds exactly 100 CK periods
set idx = 0
foreach lab 3p0 3p2 3p8 4p0
  if $idx = 0
    set fc = 3.0e9
  end
  if $idx = 1
    set fc = 3.2e9
  end
  if $idx = 2
    set fc = 3.8e9
  end
  if $idx = 3
    set fc = 4.0e9
  end
  let nx = $idx + 1
  set idx = $&nx
  alterparam fin = $fc
  reset
  let tin = 1/$fc
  let tstep = tin/50
  let tstop = ($nset+$ncount)*tin
  tran $&tstep $&tstop 0 $&tstep
  linearize v(ck) v(ckb)
  let n = length(time)
  let k0 = n - 1 - $ncount*50
  let k1 = n - 1
  let km = k0 - 1
  let kn = k1 - 1
  let h1 = v(ck)[k0,k1] gt 0.8*$vr
  let h0 = v(ck)[km,kn] gt 0.8*$vr
  let l1 = v(ck)[k0,k1] lt 0.2*$vr
  let l0 = v(ck)[km,kn] lt 0.2*$vr
  let ch = mean(h1 gt h0)*length(h1)
  let cl = mean(l1 gt l0)*length(l1)
  let bh1 = v(ckb)[k0,k1] gt 0.8*$vr
  let bh0 = v(ckb)[km,kn] gt 0.8*$vr
  let bl1 = v(ckb)[k0,k1] lt 0.2*$vr
  let bl0 = v(ckb)[km,kn] lt 0.2*$vr
  let bch = mean(bh1 gt bh0)*length(bh1)
  let bcl = mean(bl1 gt bl0)*length(bl1)
  let want = $ncount/2
  let ok = (abs(ch-want) lt 0.5) & (abs(cl-want) lt 0.5) & (abs(bch-want) lt 0.5) & (abs(bcl-want) lt 0.5)
  echo "note: fin $fc: CK rises $&ch falls $&cl, CKB rises $&bch falls $&bcl over $ncount input cycles"
  echo "divides_ok_$lab = $&ok"
end

* ---- figures at fin
alterparam fin = $fnom
reset
let tin = 1/$fnom
let tstep = tin/50
let tstop = ($nset+$ncount)*tin
tran $&tstep $&tstop 0 $&tstep
let tin = 1/$fnom
let t0 = $nset*tin
let t1 = ($nset+$ncount)*tin
let w = 2*pi*$fnom
let iq = -i(VINP)*cos(w*time)
let ivr = -i(VREG)
let vd = v(inp) - v(inn)
let vh = $vr/2
let q = 1e99
meas tran q integ iq from=$&t0 to=$&t1
let iav = 1e99
meas tran iav avg ivr from=$&t0 to=$&t1
let tr1 = 1e99
meas tran tr1 trig at=0 targ v(ck) val=$&vh rise=1 td=$&t0
let tr2 = 1e99
meas tran tr2 trig at=0 targ v(ck) val=$&vh rise=2 td=$&t0
let tf1 = 1e99
meas tran tf1 trig at=0 targ v(ck) val=$&vh fall=1 td=$&tr1
let bf1 = 1e99
meas tran bf1 trig at=0 targ v(ckb) val=$&vh fall=1 td=$&t0
let br1 = 1e99
meas tran br1 trig at=0 targ v(ckb) val=$&vh rise=1 td=$&bf1
* tpd in two steps, each shorter than its period, so no edge is mistaken:
* CK rise <- the slave's output crossing (x1.s - x1.sb rising, one a CK
* period) <- the input's falling crossing that opened the slave (one Tin)
let vs = v(x1.s) - v(x1.sb)
let ts = 1e99
let tds = tr2 - 2*tin
meas tran ts trig at=0 targ vs val=0 rise=1 td=$&tds
let tx = 1e99
let tdin = ts - tin
meas tran tx trig at=0 targ vd val=0 fall=1 td=$&tdin
let vmax = 1e99
meas tran vmax max v(ck) from=$&t0 to=$&t1
let vmin = 1e99
meas tran vmin min v(ck) from=$&t0 to=$&t1
if (q < 1e98) & (iav < 1e98)
  let cin = 2*q/((t1-t0)*$amp*w)*1e15
  let ima = iav*1e3
  echo "i_ma = $&ima"
  echo "cin_ff = $&cin"
end
if (tr1 < 1e98) & (tr2 < 1e98) & (tf1 < 1e98)
  let duty = 100*(tf1-tr1)/(tr2-tr1)
  echo "ck_duty_pct = $&duty"
end
if (bf1 < 1e98) & (br1 < 1e98) & (tr1 < 1e98) & (tr2 < 1e98)
  let bduty = 100*(1 - (br1-bf1)/(tr2-tr1))
  echo "ckb_duty_pct = $&bduty"
  let sk = (bf1 - tr1)*1e12
  echo "ck_skew_ps = $&sk"
end
if (tx < 1e98) & (ts < 1e98) & (tr2 < 1e98)
  let tpd = (tr2 - tx)*1e12
  echo "tpd_ps = $&tpd"
end
if (vmax < 1e98) & (vmin < 1e98)
  let vpp = vmax - vmin
  echo "ck_vpp_v = $&vpp"
end
.endc
.end
