edge_noise bench: one REF edge and one DIV edge through the detector, the DIV edge from the retime flop on the /2's CKB
* The waveforms through the edges that set the loop's phase error, for benches/edge_noise.py:
* it reads them, then pins every signal node at points along each stage's transition
* (a second run, this circuit with the pins added) and takes .noise there.
* The tank is an ideal sine (its own noise is the oscillator's part of the budget), REF comes
* from a driver at VDD (the chip's), D of the retime flop from an ideal step at VREG (the
* modulus divider before it is retimed away): only the IP's devices on the path make noise here.
.param vreg=1.0
.param vddr={vdd}
* the tank: per-side peak (the oscillator note's differential swing / 4) and frequency
.param fin=3.5e9
.param amp=0.38
* REF's rising edge, the retime flop's D step (the DIV edge is the next CKB rise after it)
.param tref=1.5n
.param td=3.0n
.param cvar=330f

VDD VDD 0 {vddr}
VREG VREG 0 {vreg}
VSRCH SEARCH 0 0
IIB1 ib1 0 20u

* tank stand-in: the two sides in antiphase about 0.5 V (the coupling caps take the dc away)
VINP inp 0 sin(0.5 {amp} {fin} 0 0 0)
VINN inn 0 sin(0.5 {amp} {fin} 0 0 180)
X1 VREG 0 ib1 inp inn ck ckb cml_div2
XCW_ck  ck  0 cparasitic c=10f
XCW_ckb ckb 0 cparasitic c=10f
* the clock gate on CK (open), as in the divider path
XG VREG 0 ck VDD ckg ckgate
XCW_ckg ckg 0 cparasitic c=5f

* retime's D: OUT of the modulus divider, ideal: it rises about 50 ps after the first CK rise
* after td and stays, so the sampling CKB edge comes half a CK period later at any corner
* (a capacitor charged while CK is high holds the step; no noise: B sources, noisy=0)
BDQ 0 dq I = 1m*0.5*(1+tanh((v(ck)-0.5*{vreg})/0.02))*0.5*(1+tanh((time-{td})/5p))*0.5*(1-tanh((v(dq)-1)/0.02))
CDQ dq 0 0.1p
RDQ dq 0 1g noisy=0
BD d 0 V = {vreg}*0.5*(1+tanh((v(dq)-0.5)/0.08))
XRT VREG 0 d ck ckb div qd retime
XCW_qd qd 0 cparasitic c=5f
* DIV: the detector and the level shifter to the logic, 5 fF of wire
XCW_div div 0 cparasitic c=5f
XLS VDD VREG 0 div divls lshift
XCW_ls divls 0 cparasitic c=20f

* REF from the chip: a logic inverter pair at VDD, 20 fF of wire; the window comparator's
* and the modulus register's REF inputs as 6 fF (about three small gates)
VRI ri 0 pulse(0 {vddr} {tref} 20p 20p 20n 40n)
XRA1 rib ri 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XRA2 rib ri VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XRB1 ref rib 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XRB2 ref rib VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XCW_ref ref 0 cparasitic c=20f
XCL_ref ref 0 cparasitic c=6f

* the detector into the filter, the varactor's capacitance at VCTRL
XP VREG 0 ref div SEARCH up pfd
XF up vctrl 0 lpf
CVAR vctrl 0 {cvar}
XCW_vc vctrl 0 cparasitic c=10f

* the input of the .noise runs (benches/edge_noise.py): a dummy, its input-referred figure unused
VIN nin 0 dc 0 ac 1
RIN nin 0 1k noisy=0

* the latch reset before REF's edge, the filter at mid-rail
.ic v(xp.q)=0 v(xp.qb)={vreg} v(vctrl)={0.5*vreg} v(xf.n1)={0.5*vreg} v(xf.n2)={0.5*vreg}

.option method=trap
.control
set num_threads=1
* 1 ps steps at most: 286 steps a tank cycle, more than the 200 a cycle the tool notes ask for jitter
tran 0.5p 5.8n 0 1p
if length(time) < 100
  echo "edge_noise: the transient gave no data"
  quit 1
end
write edge_noise_tran.raw
let npts = length(time)
echo "tran_points = $&npts"
* the names of the noise generators, for the second run's listing of each stage's devices
set sqrnoise
save all
noise v(up) vin lin 1 1e9 1e9 1
setplot noise1
write edge_noise_names.raw
quit
.endc
.end
