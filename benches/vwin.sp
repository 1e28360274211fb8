vwin bench: window comparator thresholds, hysteresis, kick-back into VCTRL and current
* REF 150 MHz 0..vdd; VREG ideal at vreg; VCTRL is the real filter node: an
* ideal ramp at UP through blocks/lpf.spice, with the varactor stand-in
* (100 fF) and the wire loads of the top netlist (VCTRL 10 fF, LO/HI 20 fF).
* UP (in REF cycles of 6.6667 ns, from t = 1 ns):
*    0- 16 flat 0.235 V                kick-back measured over cycles 12-15
*   16- 66 up   0.235 -> 0.265 V       LO trips 1 -> 0
*   66- 96 up   0.265 -> 0.735 V, 96-111 flat
*  111-161 up   0.735 -> 0.765 V       HI trips 0 -> 1
*  161-211 down 0.765 -> 0.735 V       HI trips 1 -> 0
*  211-241 down 0.735 -> 0.265 V, 241-256 flat
*  256-306 down 0.265 -> 0.235 V       LO trips 0 -> 1
* 0.6 mV per REF cycle on the slow ramps (90 mV/us); VCTRL lags UP by ~45 ns
* (the filter), which does not matter: the trip points are read on VCTRL.
* Figures:
*   lo_thresh_pct, hi_thresh_pct  mean of the up- and down-ramp trip points,
*       VCTRL at the output's edge, in % of VREG
*   hyst_mv   worst of the two comparators' up-trip minus down-trip (VCTRL
*       moves 0.6 mV per decision: below that it is the ramp's step)
*   kick_fc   charge displaced into the VCTRL pin within one REF cycle (peak-
*       to-peak of its running integral), fC
*   kick_net_fc  net charge into the VCTRL pin per REF cycle, fC
*   kick_uv   peak-to-peak VCTRL over one REF cycle with UP flat, uV (the step
*       on the filter's last C)
*   i_ua      VDD current (comparators, latches, buffers), uA
*   i_vreg_ua VREG current (tap ladder), uA
*   vwin_extra_edges  LO/HI edges beyond the four expected, from cycle 3 on
*       (chatter); 0 is a pass
.param vreg=1.0
.param tref=6.6667n

VDD VDD 0 {vdd}
VREG VREG 0 {vreg}
VREF REF 0 pulse(0 {vdd} 1n 20p 20p {tref/2-20p} {tref})
VUP UP 0 pwl(0 0.235 {1n+16*tref} 0.235 {1n+66*tref} 0.265 {1n+96*tref} 0.735
+ {1n+111*tref} 0.735 {1n+161*tref} 0.765 {1n+211*tref} 0.735 {1n+241*tref} 0.265
+ {1n+256*tref} 0.265 {1n+306*tref} 0.235)
XF UP VCTRL 0 lpf
CVAR VCTRL 0 100f
XCW1 VCTRL 0 cparasitic c=10f
* the VCTRL pin's current is sensed by a 0 V source
VSENSE VCTRL VCP 0
XV VDD 0 REF VREG VCP LO HI vwin
XCW2 LO 0 cparasitic c=20f
XCW3 HI 0 cparasitic c=20f
.ic v(VCTRL)=0.235 v(XF.N1)=0.235 v(XF.N2)=0.235

* trap, with xmu 0.49 (a trace of damping): pure trap rang on the MIM caps'
* 55 mohm series node and stopped a run (timestep too small, vwin bench)
.option method=trap xmu=0.49

.control
set num_threads=1
let tr = 6.6667e-9
tran 1p 2.050u 0 100p
let nbad = 0
* output edges: time of LO/HI crossing VDD/2 (trig at 0, so the line shows
* targ/trig and is not read as a figure)
let tl1 = -1
let tl2 = -1
let th1 = -1
let th2 = -1
* (each searched from the start of its own ramp)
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
* VCTRL at each edge (mean over the 2 ns before it; VCTRL moves 0.2 mV in that)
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
* each output toggles exactly twice after the first decisions (cycle 3 on):
* more edges mean chatter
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
* kick-back over REF cycles 12..15 with UP flat
let a = 1n + 12*tr
let b = 1n + 15*tr
meas tran idd avg i(VDD) from=$&a to=$&b
meas tran ivr avg i(VREG) from=$&a to=$&b
meas tran isn avg i(vsense) from=$&a to=$&b
* running integral of the pin current; per cycle, its swing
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
