* ckgate - clock gate: GATE through two latches (CK high, then CK low), AND with CK

.subckt ckgate VREG VSS CK GATE CKG
XN1  ckn  CK    VSS  VSS  sg13_lv_nmos w=1u l=0.13u ng=1    $ drives ckp's inverter and 3.6 um of latch clocks
XP1  ckn  CK    VREG VREG sg13_lv_pmos w=2u l=0.13u ng=1    $ 2x n
XN2  ckp  ckn   VSS  VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1  $ drives latch 1's 2.2 um of clocks
XP2  ckp  ckn   VREG VREG sg13_lv_pmos w=1.2u l=0.13u ng=1  $ 2x n
XN3  gi   GATE  VSS  VSS  sg13_lv_nmos w=0.4u l=0.13u ng=1  $ GATE moves at 150 MHz: small
XP3  gi   GATE  VREG VREG sg13_lv_pmos w=0.8u l=0.13u ng=1  $ off at GATE = 1.2 V (Vgs +0.2 V)
* latch 1, open while ckp is high: ma = GATE, caught at ckp falling
XP4  m1   gi    VREG VREG sg13_lv_pmos w=1.5u l=0.13u ng=1  $ data p: ma follows GATE within a CK high phase at ss
XP5  ma   ckn   m1   VREG sg13_lv_pmos w=1.5u l=0.13u ng=1  $ clock p next to ma
XN4  ma   ckp   m2   VSS  sg13_lv_nmos w=1u l=0.13u ng=1    $ clock n next to ma
XN5  m2   gi    VSS  VSS  sg13_lv_nmos w=1u l=0.13u ng=1    $ data n
XN6  mb   ma    VSS  VSS  sg13_lv_nmos w=0.4u l=0.13u ng=1  $ loop inverter, small: light on ma
XP6  mb   ma    VREG VREG sg13_lv_pmos w=0.8u l=0.13u ng=1  $ 2x n
XP7  m3   mb    VREG VREG sg13_lv_pmos w=1.2u l=0.13u ng=1  $ keeper near the input's strength: off while open, it resolves ma fast
XP8  ma   ckp   m3   VREG sg13_lv_pmos w=1.2u l=0.13u ng=1  $ keeper clock p, on while ckp is low
XN7  ma   ckn   m4   VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1  $ keeper clock n
XN8  m4   mb    VSS  VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1  $ keeper data n
* latch 2, open while CK is low (shut before latch 1 opens), ma straight in: lx = /GATE
XP9  l1   ma    VREG VREG sg13_lv_pmos w=1.5u l=0.13u ng=1  $ data p: lx and en settle within a CK low phase at ss
XP10 lx   CK    l1   VREG sg13_lv_pmos w=1.5u l=0.13u ng=1  $ clock p next to lx
XN9  lx   ckn   l2   VSS  sg13_lv_nmos w=1u l=0.13u ng=1    $ clock n next to lx
XN10 l2   ma    VSS  VSS  sg13_lv_nmos w=1u l=0.13u ng=1    $ data n
XN11 en   lx    VSS  VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1  $ en = GATE: loop inverter, drives the AND's 2.5 um
XP11 en   lx    VREG VREG sg13_lv_pmos w=1.6u l=0.13u ng=1  $ 2x n
XP12 l3   en    VREG VREG sg13_lv_pmos w=0.3u l=0.13u ng=1  $ keeper, weak: lx only holds
XP13 lx   ckn   l3   VREG sg13_lv_pmos w=0.3u l=0.13u ng=1  $ keeper clock p, on while CK is high
XN12 lx   CK    l4   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ keeper clock n
XN13 l4   en    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ keeper data n
* AND: nd = /(CK . en), CKG = /nd
XN14 nd   CK    n1   VSS  sg13_lv_nmos w=2u l=0.13u ng=2    $ CK on top (late input): nd falls in ~25 ps
XN15 n1   en    VSS  VSS  sg13_lv_nmos w=2u l=0.13u ng=2    $ en is static: wide foot
XP14 nd   CK    VREG VREG sg13_lv_pmos w=2u l=0.13u ng=2    $ CKG falls as fast as it rises: cell 0 needs its low phase
XP15 nd   en    VREG VREG sg13_lv_pmos w=0.5u l=0.13u ng=1  $ holds nd high while shut
XN16 CKG  nd    VSS  VSS  sg13_lv_nmos w=3u l=0.13u ng=3    $ falling CKG as fast as rising
XP16 CKG  nd    VREG VREG sg13_lv_pmos w=4u l=0.13u ng=4    $ rising CKG is timed (MMD to retime)
.ends ckgate
