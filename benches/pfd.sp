pfd bench: transfer of the up-only detector over 5-95 % of T, its delays and its search mode
.param vreg=1.0
.param tref=6.6667n
.param ph=0.5
.param srch=0
.param cvar=330f
.param dsk=0

VDD VDD 0 {vdd}
VREGP VREGP 0 {vreg}
VREG VREG 0 {vreg}
VSRCH SEARCH 0 {srch*vdd}
* ref from the chip at vdd, div from the retime flop's output stage at vreg
VRI RI 0 pulse(0 {vdd} 0 20p 20p {tref/2-20p} {tref})
VDI DI 0 pulse(0 {vreg} {ph*tref-dsk} 20p 20p {tref/2-20p} {tref})
XRA1 RIB RI 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XRA2 RIB RI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XRB1 REF RIB 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XRB2 REF RIB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XDA1 DIB DI 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XDA2 DIB DI VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1
XDB1 DIV DIB 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=3
XDB2 DIV DIB VREG VREG sg13_lv_pmos w=5u l=0.13u ng=5
XCWR REF 0 cparasitic c=20f
XCWD DIV 0 cparasitic c=20f

XP VREGP 0 REF DIV SEARCH UP pfd
XF UP VCTRL 0 lpf
* the varactor's capacitance at VCTRL
CVAR VCTRL 0 {cvar}
XV VDD 0 REF VREG VCTRL LO HI vwin
XCWV VCTRL 0 cparasitic c=10f
* lo and hi each into a logic input
XLO1 LOB LO 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XLO2 LOB LO VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XHI1 HIB HI 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XHI2 HIB HI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XCWL LO 0 cparasitic c=20f
XCWH HI 0 cparasitic c=20f

* latch reset before the first ref edge, the filter at the point's dc
.ic v(VCTRL)={ph*vreg} v(xf.n1)={ph*vreg} v(xf.n2)={ph*vreg} v(xp.q)=0 v(xp.qb)={vreg}

.option method=trap xmu=0.49

.control
set num_threads=1
let nmiss = 0
let nbad = 0
let iua = 0
let tset = 0
let trst = 0
let y50 = 0
let sduty = 0
let vr = 0
let vd = 0
set xs = ( )
set ys = ( )
* the two drivers' skew, taken out of div's delay so the points fall at the pins
tran 1p 14n 0 40p
let sk = -1
let hd = v(vdd)[0]/2
let hr = v(vreg)[0]/2
meas tran sk trig v(ref) val=$&hd rise=2 targ v(div) val=$&hr rise=2
if (sk < 0)
  echo "pfd: no div edge after ref in the skew run; no figure printed"
  quit 1
end
let dk = sk - 0.5*6.6667e-9
set dks = "$&dk"
alterparam dsk = $dks
foreach p 0.05 0.10 0.27 0.40 0.50 0.60 0.73 0.90 0.95
  alterparam ph = $p
  alterparam srch = 0
  reset
  tran 1p 40.2n 0 40p
  let ua = -1
  let ia = 1
  let ds = -1
  let dr = -1
  let td = -1
  let const.vr = v(vreg)[0]
  let const.vd = v(vdd)[0]
  let hd = const.vd/2
  let hr = const.vr/2
  * the phase error at the pins: ref's rise to div's rise, cycle 4
  meas tran td trig v(ref) val=$&hd rise=4 targ v(div) val=$&hr rise=4
  meas tran ua avg v(up) from=26.6668n to=40.0002n
  if (ua < 0)
    let const.nbad = const.nbad + 1
  end
  if (td < 0)
    let const.nbad = const.nbad + 1
  end
  let pe = td/6.6667e-9
  if ($p = 0.50)
    meas tran ia avg i(vregp) from=26.6668n to=40.0002n
    meas tran ds trig v(ref) val=$&hd rise=4 targ v(up) val=$&hr rise=4
    meas tran dr trig v(div) val=$&hr rise=4 targ v(up) val=$&hr fall=4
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
  echo "pfd: ph $p pin error $&pe of T, mean UP $&ua V"
  set xs = ( $xs $&pe )
  set ys = ( $ys $&ua )
  * one UP rise and one fall in each of ref cycles 1..5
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

* search: UP = ref/2 whatever div does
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

* least-squares line through (pin error, up/vreg)
setplot const
let n = 9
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
let y5 = vr*(icpt + slope*0.05)
let y95 = vr*(icpt + slope*0.95)
print xv yv dev

if (nbad > 0)
  echo "pfd: $&nbad measurements failed; no figure printed"
  quit 1
end
* a missing or extra UP edge voids the transfer: no figure
if (nmiss > 0)
  echo "pfd: $&nmiss UP edges missing or extra over cycles 1-5; no figure printed"
  quit 1
end
echo "up_dc_5 = $&y5"
echo "up_dc_50 = $&y50"
echo "up_dc_95 = $&y95"
echo "lin_err_pct = $&lin"
echo "gain_err_pct = $&gerr"
echo "offset_pct = $&offs"
echo "pulses_missed = $&nmiss"
echo "search_duty_pct = $&sduty"
echo "pfd_i_ua = $&iua"
echo "tset_ps = $&tset"
echo "trst_ps = $&trst"
quit
.endc
.end
