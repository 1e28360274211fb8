vwin bench: window comparator thresholds, hysteresis, kick-back into VCTRL and current
.param vreg=1.0
.param tref=6.6667n

VDD VDD 0 {vdd}
* the drivers' and loads' own supply, so i(VDD) is the comparator's
VDDX VDDX 0 {vdd}
VREG VREG 0 {vreg}
* ref from the chip at vdd through an inverter pair
VRI RI 0 pulse(0 {vdd} 1n 20p 20p {tref/2-20p} {tref})
XRA1 RIB RI 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XRA2 RIB RI VDDX VDDX sg13_lv_pmos w=1u l=0.13u ng=1
XRB1 REF RIB 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XRB2 REF RIB VDDX VDDX sg13_lv_pmos w=4u l=0.13u ng=2
XCWR REF 0 cparasitic c=20f
* up: flat 16 cycles (kick-back), slow ramps through each threshold, up and down
VUP UP 0 pwl(0 0.255 {1n+16*tref} 0.255 {1n+66*tref} 0.285 {1n+96*tref} 0.715
+ {1n+111*tref} 0.715 {1n+161*tref} 0.745 {1n+211*tref} 0.715 {1n+241*tref} 0.285
+ {1n+256*tref} 0.285 {1n+306*tref} 0.255)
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
.ic v(VCTRL)=0.255 v(XF.N1)=0.255 v(XF.N2)=0.255

.option method=trap xmu=0.49

.control
set num_threads=1
let tr = 6.6667e-9
tran 1p 2.050u 0 100p
let nbad = 0
* output edges, each searched from the start of its own ramp (trig at 0: meas prints no figure)
let tl1 = -1
let tl2 = -1
let th1 = -1
let th2 = -1
meas tran tl1 trig at=0 targ v(lo) val=0.6 td=107.67n fall=1
meas tran th1 trig at=0 targ v(hi) val=0.6 td=741.0n rise=1
meas tran th2 trig at=0 targ v(hi) val=0.6 td=1074.3n fall=1
meas tran tl2 trig at=0 targ v(lo) val=0.6 td=1707.7n rise=1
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
* kick-back over ref cycles 12-15, UP flat
let a = 1n + 12*tr
let b = 1n + 15*tr
meas tran idd avg i(VDD) from=$&a to=$&b
meas tran ivr avg i(VREG) from=$&a to=$&b
meas tran isn avg i(vsense) from=$&a to=$&b
* the pin current's running integral: its swing in each cycle
let q = integ(i(vsense))
let qmax = 0
let k = 12
while k < 15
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
quit
.endc
.end
