lpf bench: detector and filter at the lock point, poles, 5 MHz supply transfer, 150 MHz ripple
.param vreg=1.0
.param tref=6.6667n
.param duty=0.5
.param cvar=330f
.param cv15=500f
.param cv50=330f
.param cv85=130f
.csparam cv15={cv15}
.csparam cv50={cv50}
.csparam cv85={cv85}

VDD VDD 0 {vdd}
* ac on vreg: the level of UP in its high state, as a supply ripple reaches it
VREG VREG 0 dc {vreg} ac 1
VREGW VREGW 0 {vreg}
* ref from the chip at vdd, div from the retime flop's output stage at vreg
VRI RI 0 pulse(0 {vdd} 0 20p 20p {tref/2-20p} {tref})
VDI DI 0 pulse(0 {vreg} {duty*tref} 20p 20p {tref/2-20p} {tref})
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

XP VREG 0 REF DIV 0 UP pfd
XF UP VCTRL 0 lpf
CVAR VCTRL 0 {cvar}
XV VDD 0 REF VREGW VCTRL LO HI vwin
XCWV VCTRL 0 cparasitic c=10f
* lo and hi each into a logic input
XLO1 LOB LO 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XLO2 LOB LO VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XHI1 HIB HI 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XHI2 HIB HI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XCWL LO 0 cparasitic c=20f
XCWH HI 0 cparasitic c=20f

* a second filter held at dc reads r1 and r2
VRU RU 0 dc 0.5
XFR RU 0 0 lpf

* ac: the latch set, UP high through the driver's pmos
.nodeset v(xp.q)={vreg} v(xp.qb)=0
* tran: latch reset just before the first ref edge, filter at the lock point
.ic v(VCTRL)={duty*vreg} v(xf.n1)={duty*vreg} v(xf.n2)={duty*vreg} v(xp.q)=0 v(xp.qb)={vreg}

.option method=trap xmu=0.49

.control
set num_threads=1
let nbad = 0
let r1 = 0
let r2 = 0
let p1v = vector(3)
let p2v = vector(3)
let h5v = vector(3)
let c1v = vector(3)
let c2v = vector(3)
let rdv = vector(3)
let h0v = vector(3)
let ripv = vector(3)
let vcv = vector(3)
let cvs = vector(3)
let cvs[0] = cv15
let cvs[1] = cv50
let cvs[2] = cv85
let dk = vector(3)
let dk[0] = 0.27
let dk[1] = 0.50
let dk[2] = 0.73
let vr = 0

* r1 and r2 of the filter at the corner, from the held copy
op
let iru = -i(vru)
let const.r1 = (0.5 - v(xfr.n1))/iru
let const.r2 = v(xfr.n1)/iru
let const.vr = v(vreg)

* poles (from the transfer over its dc value), rc values and the 5 MHz transfer at the
* varactor's three values
foreach k 0 1 2
  let cv = const.cvs[$k]
  alterparam cvar = $&cv
  reset
  ac lin 1 1k 1k
  let const.h0v[$k] = real(v(vctrl)/v(vreg))
  ac lin 1 1meg 1meg
  let w = 2*pi*1e6
  let h = v(vctrl)/v(vreg)/const.h0v[$k]
  let hr = real(h)
  let hi = imag(h)
  let m2 = hr*hr + hi*hi
  let b = (1 - hr/m2)/(w*w)
  let a = (-hi/m2)/w
  let disc = a*a - 4*b
  if (disc < 0)
    echo "lpf: complex poles at varactor point $k"
    let const.nbad = const.nbad + 1
  else
    let const.p1v[$k] = (a - sqrt(disc))/(2*b)/(2*pi)/1e6
    let const.p2v[$k] = (a + sqrt(disc))/(2*b)/(2*pi)/1e6
  end
  * currents at 1 MHz give each c; r1 carries c1's and r2's, r2 the last c's
  let i1 = (v(up) - v(xf.n1))/const.r1
  let i2 = (v(xf.n1) - v(vctrl))/const.r2
  let const.c1v[$k] = imag((i1 - i2)/v(xf.n1))/w
  let const.c2v[$k] = imag(i2/v(vctrl))/w - const.cvs[$k]
  let const.rdv[$k] = real((v(vreg) - v(up))/i1)
  ac lin 1 5meg 5meg
  let const.h5v[$k] = mag(v(vctrl)/v(vreg))
end

* 150 MHz ripple: fundamental of VCTRL over the last two ref cycles less the drift between
* their means, at three lock points with the varactor at each
foreach k 0 1 2
  let d = const.dk[$k]
  set dd = "$&d"
  alterparam duty = $dd
  * the varactor at VCTRL = d vreg, between its 15, 50 and 85 % values
  if (d < 0.5)
    let cvd = const.cv15 + (d - 0.15)/0.35*(const.cv50 - const.cv15)
  else
    let cvd = const.cv50 + (d - 0.5)/0.35*(const.cv85 - const.cv50)
  end
  set cvdd = "$&cvd"
  let cvp = cvd*1e15
  set cvpp = "$&cvp"
  alterparam cvar = $cvdd
  reset
  let t1 = 12*6.6667e-9
  let t0 = 10*6.6667e-9
  tran 6.6667p $&t1 $&t0 40p
  linearize v(vctrl)
  let nn = length(v(vctrl)) - 1
  let tm = time[0,nn-1] - time[0]
  let vv = v(vctrl)[0,nn-1]
  let nh = floor(nn/2)
  let st = mean(tm)
  let sv = mean(vv)
  let slope = (mean(vv[nh,nn-1]) - mean(vv[0,nh-1]))/6.6667e-9
  let rr = vv - sv - slope*(tm - st)
  let ph = 2*pi*tm/6.6667e-9
  let cc = 2*mean(rr*cos(ph))
  let sn = 2*mean(rr*sin(ph))
  let const.ripv[$k] = sqrt(cc*cc + sn*sn)*1000
  let const.vcv[$k] = sv
  echo "lpf: duty $dd varactor $cvpp fF: VCTRL $&sv V, drift $&slope V/s"
end

setplot const
if (nbad > 0)
  echo "lpf: $&nbad measurements failed; no figure printed"
  quit 1
end
let p1 = p1v[1]
let p2 = p2v[1]
let p1lo = vecmin(p1v)
let p1hi = vecmax(p1v)
let p2lo = vecmin(p2v)
let p2hi = vecmax(p2v)
let h5 = vecmax(h5v)
let rip = vecmax(ripv)
let c1 = c1v[1]
let c2 = c2v[1]
let rd = rdv[1]
let g0 = h0v[1]
print p1v p2v h5v c1v c2v rdv cvs ripv vcv
echo "p1_mhz = $&p1"
echo "p2_mhz = $&p2"
echo "p1_min_mhz = $&p1lo"
echo "p1_max_mhz = $&p1hi"
echo "p2_min_mhz = $&p2lo"
echo "p2_max_mhz = $&p2hi"
echo "h_5mhz = $&h5"
echo "ripple_150m_mv = $&rip"
let r27 = ripv[0]
let r50 = ripv[1]
let r73 = ripv[2]
echo "ripple_27_mv = $&r27"
echo "ripple_50_mv = $&r50"
echo "ripple_73_mv = $&r73"
echo "r1_ohm = $&r1"
echo "c1_f = $&c1"
echo "r2_ohm = $&r2"
echo "c2_f = $&c2"
echo "rdrv_ohm = $&rd"
echo "dc_gain = $&g0"
quit
.endc
.end
