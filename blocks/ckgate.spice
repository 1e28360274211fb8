* ckgate - clock gate: GATE through three latches (CK low, high, low), AND with CK

.subckt ckgate VREG VSS CK GATE CKG
XN1  ckn  CK    VSS  VSS  sg13_lv_nmos w=1u l=0.13u ng=1    $ drives ckp's inverter and 4.5 um of latch clocks
XP1  ckn  CK    VREG VREG sg13_lv_pmos w=2u l=0.13u ng=1    $ 2x n
XN2  ckp  ckn   VSS  VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1  $ drives 4.4 um of latch clocks
XP2  ckp  ckn   VREG VREG sg13_lv_pmos w=1.6u l=0.13u ng=1  $ 2x n
* latch a, open while CK is low, GATE straight in: ga = /GATE, caught at CK rising
XP3  a1   GATE  VREG VREG sg13_lv_pmos w=1.5u l=0.13u ng=1  $ data p: off at GATE = 1.2 V; follows GATE within a CK low phase at ss
XP4  ga   ckp   a1   VREG sg13_lv_pmos w=1.5u l=0.13u ng=1  $ clock p next to ga
XN3  ga   ckn   a2   VSS  sg13_lv_nmos w=1u l=0.13u ng=1    $ clock n next to ga
XN4  a2   GATE  VSS  VSS  sg13_lv_nmos w=1u l=0.13u ng=1    $ data n
XN5  gb   ga    VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  $ loop inverter, small: light on ga
XP5  gb   ga    VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1    $ 2x n
XP6  a3   gb    VREG VREG sg13_lv_pmos w=1.2u l=0.13u ng=1  $ keeper near the input's strength: off while open, it resolves ga in the CK high phase
XP7  ga   ckn   a3   VREG sg13_lv_pmos w=1.2u l=0.13u ng=1  $ keeper clock p, on while CK is high
XN6  ga   ckp   a4   VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1  $ keeper clock n
XN7  a4   gb    VSS  VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1  $ keeper data n
* latch b, open while CK is high, ga straight in (no race in the clock overlap): ma = GATE
XP8  m1   ga    VREG VREG sg13_lv_pmos w=1.5u l=0.13u ng=1  $ data p
XP9  ma   ckn   m1   VREG sg13_lv_pmos w=1.5u l=0.13u ng=1  $ clock p next to ma
XN8  ma   ckp   m2   VSS  sg13_lv_nmos w=1u l=0.13u ng=1    $ clock n next to ma
XN9  m2   ga    VSS  VSS  sg13_lv_nmos w=1u l=0.13u ng=1    $ data n
XN10 mb   ma    VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  $ loop inverter, small: light on ma
XP10 mb   ma    VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1    $ 2x n
XP11 m3   mb    VREG VREG sg13_lv_pmos w=1.2u l=0.13u ng=1  $ keeper near the input's strength: resolves ma in the CK low phase
XP12 ma   ckp   m3   VREG sg13_lv_pmos w=1.2u l=0.13u ng=1  $ keeper clock p, on while CK is low
XN11 ma   ckn   m4   VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1  $ keeper clock n
XN12 m4   mb    VSS  VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1  $ keeper data n
* latch 2, open while CK is low (shut before latch b opens), ma straight in: lx = /GATE
XP13 l1   ma    VREG VREG sg13_lv_pmos w=1.5u l=0.13u ng=1  $ data p: lx and en settle within a CK low phase at ss
XP14 lx   CK    l1   VREG sg13_lv_pmos w=1.5u l=0.13u ng=1  $ clock p next to lx
XN13 lx   ckn   l2   VSS  sg13_lv_nmos w=1u l=0.13u ng=1    $ clock n next to lx
XN14 l2   ma    VSS  VSS  sg13_lv_nmos w=1u l=0.13u ng=1    $ data n
XN15 en   lx    VSS  VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1  $ en = GATE: loop inverter, drives the AND's 2.5 um
XP15 en   lx    VREG VREG sg13_lv_pmos w=1.6u l=0.13u ng=1  $ 2x n
XP16 l3   en    VREG VREG sg13_lv_pmos w=0.3u l=0.13u ng=1  $ keeper, weak: lx only holds
XP17 lx   ckn   l3   VREG sg13_lv_pmos w=0.3u l=0.13u ng=1  $ keeper clock p, on while CK is high
XN16 lx   CK    l4   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ keeper clock n
XN17 l4   en    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ keeper data n
* AND: nd = /(CK . en), CKG = /nd
XN18 nd   CK    n1   VSS  sg13_lv_nmos w=2u l=0.13u ng=2    $ CK on top (late input): nd falls in ~25 ps
XN19 n1   en    VSS  VSS  sg13_lv_nmos w=2u l=0.13u ng=2    $ en is static: wide foot
XP18 nd   CK    VREG VREG sg13_lv_pmos w=2u l=0.13u ng=2    $ CKG falls as fast as it rises: cell 0 needs its low phase
XP19 nd   en    VREG VREG sg13_lv_pmos w=0.5u l=0.13u ng=1  $ holds nd high while shut
XN20 CKG  nd    VSS  VSS  sg13_lv_nmos w=3u l=0.13u ng=3    $ falling CKG as fast as rising
XP20 CKG  nd    VREG VREG sg13_lv_pmos w=4u l=0.13u ng=4    $ rising CKG is timed (MMD to retime)
.ends ckgate
