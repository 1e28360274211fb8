lpf bench: poles, dc gain, 150 MHz ripple and thermal noise of the loop filter
* UP driven by an ideal source; VCTRL loaded by the varactor stand-in (100 fF,
* the value assumed until the tank worker reports it), vwin's input (25 fF)
* and a 10 fF wire load.
* p1_mhz, p2_mhz: poles of the two-pole fit 1/H = 1 + a s + b s^2 of the .ac
*   response at 1 MHz (dominant poles; rppd's own distributed capacitance is
*   in the response).
* ripple_mv: amplitude (peak-to-peak / 2) at VCTRL over the last two REF
*   cycles, UP a 0..vreg square at 150 MHz, 50 %, 20 ps edges.
* noise_nv: thermal noise at VCTRL at 100 kHz, nV/rtHz.
.param vreg=1.0
.param tref=6.6667n
.param cvar=100f

VUP UP 0 dc 0 ac 1 pulse(0 {vreg} 0 20p 20p {tref/2-20p} {tref})
XF UP VCTRL 0 lpf
* varactor stand-in (vco's control-pin capacitance, assumed) and wire load
CVAR VCTRL 0 {cvar}
* vwin's input: two preamp gates, 20-27 fF over 25-75 % of VREG
CVW VCTRL 0 25f
XCW1 VCTRL 0 cparasitic c=10f

* start the tran at the square's mean so it is periodic after a few p1 periods
.ic v(VCTRL)={vreg/2} v(XF.N1)={vreg/2} v(XF.N2)={vreg/2}

* trap, with xmu 0.49 (a trace of damping): pure trap rang on the MIM caps'
* 55 mohm series node and stopped a run (timestep too small, vwin bench)
.option method=trap xmu=0.49

.control
set num_threads=1
set wr_singlescale
* single-point .ac runs: the figures come from vectors, not meas (whose own
* "name = value" lines would read as figures)
ac lin 1 1k 1k
let g0 = vdb(vctrl)
set g0v = "$&g0"
ac lin 1 1meg 1meg
let hr = vr(vctrl)
let hi = vi(vctrl)
let m2 = hr*hr + hi*hi
let w = 2*pi*1e6
* 1/H = conj(H)/|H|^2 = (1 - b w^2) + j a w
let b = (1 - hr/m2)/(w*w)
let a = (-hi/m2)/w
let disc = a*a - 4*b
if (disc > 0)
  let p1 = (a - sqrt(disc))/(2*b)/(2*pi)/1e6
  let p2 = (a + sqrt(disc))/(2*b)/(2*pi)/1e6
  echo "p1_mhz = $&p1"
  echo "p2_mhz = $&p2"
else
  echo "lpf: complex poles from the fit; p1/p2 not printed"
end
echo "dc_gain_db = $g0v"

noise v(vctrl) VUP lin 1 100k 100k

let nv = onoise_spectrum*1e9
echo "noise_nv = $&nv"

* keep only the last two REF cycles, resampled on a uniform 1 ps grid
tran 5p 200n 186.6667n 5p
linearize v(vctrl)
let vc = v(vctrl)
let rip = (vecmax(vc) - vecmin(vc))/2*1000
let vavg = mean(vc)
echo "ripple_mv = $&rip"
echo "lpf: mean VCTRL over the last two cycles $&vavg V"
quit
.endc
.end
