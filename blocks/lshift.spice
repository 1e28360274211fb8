* lshift - 1.0 V (VREG) to 1.2 V (VDD) level shifter for the divider's
* outputs to the logic (DIV and S0..S2).
*
* What it does: an inverter at VREG makes /A; a cross-coupled pmos pair at VDD
* with two nmos pull-downs (A, /A) makes the 1.2 V pair (differential cascode
* voltage switch); an inverter at VDD drives the logic's wire. Y = A. Only
* 0.2 V separates the supplies, so the nmos win the cross-coupled pmos with a
* modest 2.5:1 width ratio and both edges stay fast; no static current flows.
* Budget (architecture, lshift row; design review R8): passes a 0.5 ns pulse
* at 4.2 ns spacing at ss. Width distortion is kept small by taking Y from
* the side whose falling edge is the nmos-driven one for the rising input.
* Input load: ~5.5 fF (3.8 um of gate). Output: 0..VDD into the logic's 20 fF wire.
* Status: first cut, simulated at tt only (benches/lshift.sp).

.subckt lshift VDD VREG VSS A Y
XN1 ab  A   VSS  VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1  $ input inverter at VREG: drives one 2u nmos gate (XN3)
XP1 ab  A   VREG VREG sg13_lv_pmos w=1.2u l=0.13u ng=1  $ 2x n, balanced
XN2 hb  A   VSS  VSS  sg13_lv_nmos w=2u l=0.13u ng=2    $ pulls hb down against XP3: 2.5x its width (~3x its current)
XN3 h   ab  VSS  VSS  sg13_lv_nmos w=2u l=0.13u ng=2    $ pulls h down against XP2: same
XP2 h   hb  VDD  VDD  sg13_lv_pmos w=0.8u l=0.13u ng=1  $ cross-coupled load: loses to the 2u nmos, yet lifts hb fast (Y's falling edge)
XP3 hb  h   VDD  VDD  sg13_lv_pmos w=0.8u l=0.13u ng=1  $ cross-coupled load
XN4 Y   hb  VSS  VSS  sg13_lv_nmos w=1u l=0.13u ng=1    $ output inverter at VDD: 20 fF wire in ~40 ps
XP4 Y   hb  VDD  VDD  sg13_lv_pmos w=2u l=0.13u ng=2    $ 2x n
.ends lshift
