vwin bench: window comparator thresholds, hysteresis, kick-back into VCTRL and current
.param vreg=1.0
.param tref=6.6667n
.param vdc=0.27
* UP held hold cycles past each ramp that HI or LO must follow back (a filter three times slower still
* brings VCTRL through the thresholds)
.param hold=60
.csparam vregc={vreg}
.csparam tstop={1n+(272+3*hold)*tref}
.csparam td_th2={1n+(142+hold)*tref}
.csparam td_tl2={1n+(232+2*hold)*tref}

VDD VDD 0 {vdd}
* the drivers' and loads' own supply, so i(VDD) is the comparator's
VDDX VDDX 0 {vdd}
VREG VREG 0 {vreg}
* ref from the chip at vdd through an inverter pair
VRI RI 0 pulse(0 {vdd} 1n 50p 50p {tref/2-50p} {tref})
XRA1 RIB RI 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XRA2 RIB RI VDDX VDDX sg13_lv_pmos w=1u l=0.13u ng=1
XRB1 REF RIB 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XRB2 REF RIB VDDX VDDX sg13_lv_pmos w=4u l=0.13u ng=2
XCWR REF 0 cparasitic c=20f
* up: flat 12 cycles (kick-back), 0.06 % of vreg a cycle through each threshold, up and down, with
* a hold after each ramp that turns VCTRL back (VCTRL lags UP by ~16 cycles)
VUP UP 0 dc {vdc} ac 1 pwl(0 {0.258*vreg} {1n+12*tref} {0.258*vreg} {1n+52*tref} {0.282*vreg} {1n+82*tref} {0.718*vreg}
+ {1n+102*tref} {0.718*vreg} {1n+142*tref} {0.742*vreg} {1n+(142+hold)*tref} {0.742*vreg}
+ {1n+(182+hold)*tref} {0.718*vreg} {1n+(182+2*hold)*tref} {0.718*vreg} {1n+(212+2*hold)*tref} {0.282*vreg}
+ {1n+(232+2*hold)*tref} {0.282*vreg} {1n+(272+2*hold)*tref} {0.258*vreg})
XF UP VCTRL 0 lpf
* the varactor's capacitance at VCTRL
CVAR VCTRL 0 330f
XCW1 VCTRL 0 cparasitic c=10f
* senses the VCTRL pin's current
VSENSE VCTRL VCP 0
XV VDD 0 REF VREG VCP LO HI vwin
XCW2 LO 0 cparasitic c=20f
XCW3 HI 0 cparasitic c=20f
* lo and hi each into a logic input
XLO1 LOB LO 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XLO2 LOB LO VDDX VDDX sg13_lv_pmos w=1u l=0.13u ng=1
XHI1 HIB HI 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XHI2 HIB HI VDDX VDDX sg13_lv_pmos w=1u l=0.13u ng=1
.ic v(VCTRL)={0.258*vreg} v(XF.N1)={0.258*vreg} v(XF.N2)={0.258*vreg}

.option method=trap xmu=0.49

.control
set num_threads=1
let tr = 6.6667e-9
* the input's capacitance at VCTRL = 27, 50 and 73 % of vreg, from the pin's current at 1 MHz
let cinv = vector(3)
let vdcs = vector(3)
let vdcs[0] = 0.27
let vdcs[1] = 0.50
let vdcs[2] = 0.73
foreach k 0 1 2
  let vk = const.vdcs[$k]*const.vregc
  set vks = "$&vk"
  alterparam vdc = $vks
  reset
  ac lin 1 1meg 1meg
  let const.cinv[$k] = imag(i(vsense)/v(vctrl))/(2*pi*1e6)*1e15
end
tran 1p $&tstop 0 100p
let nbad = 0
* output edges, each searched from the start of its own ramp (trig at 0: meas prints no figure)
let tl1 = -1
let tl2 = -1
let th1 = -1
let th2 = -1
meas tran tl1 trig at=0 targ v(lo) val=0.6 td=81.0n fall=1
meas tran th1 trig at=0 targ v(hi) val=0.6 td=681.0n rise=1
meas tran th2 trig at=0 targ v(hi) val=0.6 td=$&td_th2 fall=1
meas tran tl2 trig at=0 targ v(lo) val=0.6 td=$&td_tl2 rise=1
if (tl1 < 0)
  let nbad = nbad + 1
end
if (tl2 < 0)
  let nbad = nbad + 1
end
if (th1 < 0)
  let nbad = nbad + 1
end
if (th2 < 0)
  let nbad = nbad + 1
end
if (nbad > 0)
  echo "vwin: $&nbad output edges missing; no figure printed"
  quit 1
end
* VCTRL at each edge: mean over the 2 ns before it
let a = tl1 - 2n
let b = tl1
meas tran vl1 avg v(vctrl) from=$&a to=$&b
let a = tl2 - 2n
let b = tl2
meas tran vl2 avg v(vctrl) from=$&a to=$&b
let a = th1 - 2n
let b = th1
meas tran vh1 avg v(vctrl) from=$&a to=$&b
let a = th2 - 2n
let b = th2
meas tran vh2 avg v(vctrl) from=$&a to=$&b
* chatter: more than two edges an output from cycle 3 on
let wq = time ge 21n
let nn = length(wq)
let bl = v(lo) gt 0.6
let bh = v(hi) gt 0.6
let el = abs(bl[1,nn-1] - bl[0,nn-2]) * wq[1,nn-1]
let eh = abs(bh[1,nn-1] - bh[0,nn-2]) * wq[1,nn-1]
let nchat = floor(mean(el)*(nn-1) + mean(eh)*(nn-1) - 4 + 0.5)
echo "vwin: LO falls at VCTRL $&vl1, rises at $&vl2; HI rises at $&vh1, falls at $&vh2 V"
let vr = v(vreg)[0]
let lo_pct = (vl1 + vl2)/2/vr*100
let hi_pct = (vh1 + vh2)/2/vr*100
let hyl = (vl1 - vl2)*1000
let hyh = (vh1 - vh2)*1000
let hyst = hyl
if (abs(hyh) > abs(hyl))
  let hyst = hyh
end
* kick-back over ref cycles 8-11, UP flat
let a = 1n + 8*tr
let b = 1n + 11*tr
meas tran idd avg i(VDD) from=$&a to=$&b
meas tran ivr avg i(VREG) from=$&a to=$&b
meas tran isn avg i(vsense) from=$&a to=$&b
* the pin current's running integral: its swing in each cycle
let q = integ(i(vsense))
let qmax = 0
let k = 8
while k < 11
  let ta = 1n + k*tr
  let tb = 1n + (k+1)*tr
  let w = (time ge ta) * (time lt tb)
  let qsw = vecmax(q*w - (1-w)*1) - vecmin(q*w + (1-w)*1)
  if (qsw > qmax)
    let qmax = qsw
  end
  let k = k + 1
end
let wa = (time ge a) * (time lt b)
let vhi = vecmax(v(vctrl)*wa - (1-wa)*10)
let vlo = vecmin(v(vctrl)*wa + (1-wa)*10)
let kick_uv = (vhi - vlo)*1e6
let kick_fc = qmax*1e15
let kick_net = isn*tr*1e15
let iua = -idd*1e6
let ivua = -ivr*1e6
echo "lo_thresh_pct = $&lo_pct"
echo "hi_thresh_pct = $&hi_pct"
echo "hyst_mv = $&hyst"
echo "kick_fc = $&kick_fc"
echo "kick_net_fc = $&kick_net"
echo "kick_uv = $&kick_uv"
echo "i_ua = $&iua"
echo "i_vreg_ua = $&ivua"
echo "vwin_extra_edges = $&nchat"
let cin27 = const.cinv[0]
let cin50 = const.cinv[1]
let cin73 = const.cinv[2]
echo "cin_27_ff = $&cin27"
echo "cin_50_ff = $&cin50"
echo "cin_73_ff = $&cin73"
quit
.endc
.end
