* lshift - 1.0 V to 1.2 V level shifter (cross-coupled pmos, nmos pull-downs)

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
