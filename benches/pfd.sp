pfd bench: transfer of the linear Up-only detector, 5-95 % of T, and its search mode
* REF and DIV ideal, 150 MHz, 0..vreg, 20 ps edges; DIV rises ph x T after REF.
* UP loads the real lpf (blocks/lpf.spice) with the varactor stand-in (100 fF),
* vwin's input (25 fF) and the wire loads of the top netlist (UP 5 fF,
* VCTRL 10 fF).
* For each ph in 5, 10, 20, ..., 90, 95 % a transient of 6 REF cycles (the
* filter starts at ph x vreg):
*   up_dc = mean of v(UP) over REF cycles 4-5 (the dc the filter settles to:
*   no dc current flows into the filter in steady state);
*   pulses counted over cycles 1-5: one UP rise and one UP fall per cycle.
* Figures:
*   up_dc_5, up_dc_50, up_dc_95   V
*   pfd_lin_err_pct   worst |up_dc/vreg - best straight line| over 5-95 %, % of T
*   pfd_gain_err_pct  slope of that line against VREG/T, %
*   pfd_offset_pct    its intercept (the set/reset delay difference), % of T
*   pulses_missed     over the run: cycles without their one UP pulse, plus
*                     extra (double) pulses
*   search_duty_pct   SEARCH high: mean v(UP)/vreg over REF cycles 2-5, %
*   pfd_i_ua          VREG current at ph = 50 % (gates and the filter's R1)
*   tset_ps, trst_ps  REF rise to UP rise, DIV rise to UP fall at ph = 50 %
.param vreg=1.0
.param tref=6.6667n
.param ph=0.5
.param srch=0

VREG VREG 0 {vreg}
VSRCH SEARCH 0 {srch*vdd}
VREF REF 0 pulse(0 {vreg} 0 20p 20p {tref/2-20p} {tref})
VDIV DIV 0 pulse(0 {vreg} {ph*tref} 20p 20p {tref/2-20p} {tref})
XP VREG 0 REF DIV SEARCH UP pfd
XF UP VCTRL 0 lpf
* varactor stand-in and wire loads
CVAR VCTRL 0 100f
* vwin's input: two preamp gates, 20-27 fF over 25-75 % of VREG
CVW VCTRL 0 25f
XCW1 UP 0 cparasitic c=5f
XCW2 VCTRL 0 cparasitic c=10f
* start in the periodic state: latch reset (UP low just before the first REF
* edge at t = 0), VCTRL at ph x vreg and the first node at the foot of its
* triangle, ph (1 - ph) vreg T / (2 R1 C1) below (T / (2 R1 C1) = 0.145)
.ic v(VCTRL)={ph*vreg} v(XF.N1)={ph*vreg*(1-0.145*(1-ph))} v(XF.N2)={ph*vreg} v(XP.Q)=0 v(XP.QB)={vreg}

* trap, with xmu 0.49 (a trace of damping): pure trap rang on the MIM caps'
* 55 mohm series node and stopped a run (timestep too small, vwin bench)
.option method=trap xmu=0.49

.control
set num_threads=1
* accumulators live in the const plot (made before any analysis)
let nmiss = 0
let nbad = 0
let iua = 0
let tset = 0
let trst = 0
let y5 = 0
let y50 = 0
let y95 = 0
let sduty = 0
let vr = 0
set xs = ( )
set ys = ( )
foreach p 0.05 0.10 0.20 0.30 0.40 0.50 0.60 0.70 0.80 0.90 0.95
  alterparam ph = $p
  alterparam srch = 0
  reset
  * 40 ps steps at most (and the edges' own step control); 10 ps at 50 %, where
  * the delays are measured
  if ($p = 0.50)
    tran 1p 40.2n 0 10p
  else
    tran 1p 40.2n 0 40p
  end
  * sentinels: a failed meas leaves them as they are
  let ua = -1
  let ia = 1
  let ds = -1
  let dr = -1
  let const.vr = v(vreg)[0]
  meas tran ua avg v(up) from=26.6668n to=40.0002n
  if (ua < 0)
    let const.nbad = const.nbad + 1
  end
  if ($p = 0.50)
    meas tran ia avg i(VREG) from=26.6668n to=40.0002n
    meas tran ds trig v(ref) val=0.5 rise=4 targ v(up) val=0.5 rise=4
    meas tran dr trig v(div) val=0.5 rise=4 targ v(up) val=0.5 fall=4
    let const.iua = -ia*1e6
    let const.tset = ds*1e12
    let const.trst = dr*1e12
    let const.y50 = ua
    if (ia > 0)
      let const.nbad = const.nbad + 1
    end
    if (ds < 0)
      let const.nbad = const.nbad + 1
    end
    if (dr < 0)
      let const.nbad = const.nbad + 1
    end
  end
  if ($p = 0.05)
    let const.y5 = ua
  end
  if ($p = 0.95)
    let const.y95 = ua
  end
  let vce = v(vctrl)[length(v(vctrl))-1]
  let uhi = vecmax(v(up))
  let ulo = vecmin(v(up))
  echo "pfd: ph $p mean UP $&ua V, VCTRL at the end $&vce V, UP max $&uhi min $&ulo"
  set xs = ( $xs $p )
  set ys = ( $ys $&ua )
  * pulse count over REF cycles 1..5 on the resampled waveform
  linearize v(up)
  let bu = v(up) gt 0.5*const.vr
  let tw = (time ge 6.6667n) * (time lt 40.0002n)
  let nn = length(bu)
  let du = (bu[1,nn-1] - bu[0,nn-2]) * tw[1,nn-1]
  let nrise = floor(mean(du gt 0.5)*(nn-1) + 0.5)
  let nfall = floor(mean(du lt -0.5)*(nn-1) + 0.5)
  let const.nmiss = const.nmiss + abs(nrise - 5) + abs(nfall - 5)
  echo "pfd: ph $p UP rises $&nrise falls $&nfall in 5 cycles"
end

* search mode: UP = REF/2 whatever DIV does
alterparam ph = 0.5
alterparam srch = 1
reset
tran 1p 40.2n 0 40p
let us = -1
meas tran us avg v(up) from=13.3334n to=40.0002n
if (us < 0)
  let const.nbad = const.nbad + 1
end
let const.sduty = us/const.vr*100

* least-squares line through (ph, up/vreg)
setplot const
let n = 11
let xv = vector(n)
let yv = vector(n)
let k = 0
foreach x $xs
  let xv[k] = $x
  let k = k + 1
end
let k = 0
foreach y $ys
  let yv[k] = $y/vr
  let k = k + 1
end
let sx = mean(xv)*n
let sy = mean(yv)*n
let sxx = mean(xv*xv)*n
let sxy = mean(xv*yv)*n
let slope = (n*sxy - sx*sy)/(n*sxx - sx*sx)
let icpt = (sy - slope*sx)/n
let dev = abs(yv - (icpt + slope*xv))
let lin = vecmax(dev)*100
let gerr = (slope - 1)*100
let offs = icpt*100
print dev

if (nbad > 0)
  echo "pfd: $&nbad measurements failed; no figure printed"
  quit 1
end
echo "up_dc_5 = $&y5"
echo "up_dc_50 = $&y50"
echo "up_dc_95 = $&y95"
echo "pfd_lin_err_pct = $&lin"
echo "pfd_gain_err_pct = $&gerr"
echo "pfd_offset_pct = $&offs"
echo "pulses_missed = $&nmiss"
echo "search_duty_pct = $&sduty"
echo "pfd_i_ua = $&iua"
echo "tset_ps = $&tset"
echo "trst_ps = $&trst"
quit
.endc
.end
