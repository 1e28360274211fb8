vwin mismatch bench: both thresholds of one sample, VCTRL stepped 0.5 mV a ref cycle through each
.param vreg=1.0
.param tref=6.6667n
.param vstep=0.5m
.csparam vstep={vstep}

VDD VDD 0 {vdd}
VREG VREG 0 {vreg}
* ref from the chip at vdd through an inverter pair; decisions on its rise at 1 ns + k tref
VRI RI 0 pulse(0 {vdd} 1n 20p 20p {tref/2-20p} {tref})
XRA1 RIB RI 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XRA2 RIB RI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XRB1 REF RIB 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XRB2 REF RIB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XCWR REF 0 cparasitic c=20f
* VCTRL: 60 steps from 25.5 % of vreg, then 60 from 71.5 %, each half a cycle before a decision
BVC VCTRL 0 V = {vreg}*(0.255*(time < 63*tref) + 0.715*(time >= 63*tref))
+ + {vstep}*floor(max(0, time - 1n + tref/2)/tref - 63*(time >= 63*tref))
XV VDD 0 REF VREG VCTRL LO HI vwin
XCWL LO 0 cparasitic c=20f
XCWH HI 0 cparasitic c=20f
* lo and hi each into a logic input
XLO1 LOB LO 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XLO2 LOB LO VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XHI1 HIB HI 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XHI2 HIB HI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

.option method=trap xmu=0.49

.control
set num_threads=1
let tr = 6.6667e-9
tran 1p 840n 0 100p
let hv = v(vdd)[0]/2
let tl = -1
let th = -1
meas tran tl trig at=0 targ v(lo) val=$&hv td=20n fall=1
meas tran th trig at=0 targ v(hi) val=$&hv td=426n rise=1
if (tl < 0)
  echo "vwin_mismatch: LO never fell on its ramp; no figure printed"
  quit 1
end
if (th < 0)
  echo "vwin_mismatch: HI never rose on its ramp; no figure printed"
  quit 1
end
* the decision that flipped each output: the last ref rise before its edge
let kl = floor((tl - 1n)/tr)
let kh = floor((th - 1n)/tr)
let al = 1n + kl*tr
let ah = 1n + kh*tr
meas tran vl find v(vctrl) at=$&al
meas tran vh find v(vctrl) at=$&ah
let vr = v(vreg)[0]
* threshold: half a step below the first VCTRL that flipped the output
let lo_pct = (vl - vstep/2)/vr*100
let hi_pct = (vh - vstep/2)/vr*100
let t27 = v(xv.t27)[0]/vr*100
let t73 = v(xv.t73)[0]/vr*100
let lerr = abs(lo_pct - 27)
let herr = abs(hi_pct - 73)
let werr = lerr
if (herr > lerr)
  let werr = herr
end
* an output that flipped at the ramp's first or last steps has no threshold inside it
if (kl < 3)
  echo "vwin_mismatch: LO flipped at the ramp's start; no figure printed"
  quit 1
end
if (kh < 66)
  echo "vwin_mismatch: HI flipped at the ramp's start; no figure printed"
  quit 1
end
echo "lo_thresh_pct = $&lo_pct"
echo "hi_thresh_pct = $&hi_pct"
echo "tap27_pct = $&t27"
echo "tap73_pct = $&t73"
echo "vwin_thresh_err_pct = $&werr"
quit
.endc
.end
