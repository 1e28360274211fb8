* ckgate - glitch-free clock gate in front of deslo's multi-modulus divider.
*
* What it does: CKG = CK . L, where L is GATE caught by a static latch that is
* transparent only while CK is low (the usual latch-and-AND clock gate). L can
* change only while CK is low, when the AND output is low anyway, so opening
* or closing the gate at any phase of CK makes no runt and no extra edge: CKG
* passes whole CK high phases or none. With GATE low, CKG is low and still.
* GATE is 1.2 V logic that changes on REF (asynchronous to CK); it enters
* through an inverter at VREG (a 1.2 V gate level only turns its pmos off
* harder). A GATE edge inside the latch's ~20 ps aperture at the CK rising
* edge can leave L metastable; it then has the CK high phase (>= 250 ps, tau
* ~ 10 ps) to settle, so a runt needs an edge within ~1e-10 s of it.
* Budget (architecture, ckgate row): glitch-free; adds no edge outside the
* window. Delay CK -> CKG is on the MMD's path to retime (setup on CKB), so
* the AND is a fast NAND2 + inverter.
* CK load: ~4.9 um of gate (~10 fF).
* Status: first cut, simulated at tt only (benches/ckgate.sp).

.subckt ckgate VREG VSS CK GATE CKG
* local clock complement for the latch
XN1  ckn  CK    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1  $ drives only 2 latch gates: small, light on CK
XP1  ckn  CK    VREG VREG sg13_lv_pmos w=0.6u l=0.13u ng=1  $ 2x n for a balanced edge
* GATE (1.2 V) into the VREG domain
XN2  gi   GATE  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1  $ GATE moves at 150 MHz: near-minimum
XP2  gi   GATE  VREG VREG sg13_lv_pmos w=0.6u l=0.13u ng=1  $ off at GATE = 1.2 V (Vgs +0.2 V)
* latch input stage: clocked inverter, on while CK is low: la = GATE
XP3  l1   gi    VREG VREG sg13_lv_pmos w=0.6u l=0.13u ng=1  $ data p
XP4  la   CK    l1   VREG sg13_lv_pmos w=0.6u l=0.13u ng=1  $ clock p (on while CK low)
XN3  la   ckn   l2   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1  $ clock n (on while CK low)
XN4  l2   gi    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1  $ data n
* latch keeper: lb = /la, clocked inverter back onto la while CK is high
XN5  lb   la    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1  $ keeper inverter, minimum-ish
XP5  lb   la    VREG VREG sg13_lv_pmos w=0.6u l=0.13u ng=1  $ keeper inverter
XP6  k1   lb    VREG VREG sg13_lv_pmos w=0.3u l=0.13u ng=1  $ feedback p, weak: the input stage wins
XP7  la   ckn   k1   VREG sg13_lv_pmos w=0.3u l=0.13u ng=1  $ feedback clock p (on while CK high)
XN6  la   CK    k2   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ feedback clock n (on while CK high)
XN7  k2   lb    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ feedback n, weak
* AND: nd = /(CK . la), CKG = /nd
XN8  nd   CK    n1   VSS  sg13_lv_nmos w=2u l=0.13u ng=2    $ 2-high stack, CK on top (late input): nd falls in ~25 ps
XN9  n1   la    VSS  VSS  sg13_lv_nmos w=2u l=0.13u ng=2    $ 2-high stack, la is static: wider foot
XP8  nd   CK    VREG VREG sg13_lv_pmos w=2u l=0.13u ng=2    $ nd rises (CKG falls) as fast as it falls: keeps CKG's duty for the TSPC precharge
XP9  nd   la    VREG VREG sg13_lv_pmos w=0.5u l=0.13u ng=1  $ parallel p: holds nd high while the gate is shut, small
XN10 CKG  nd    VSS  VSS  sg13_lv_nmos w=3u l=0.13u ng=3    $ falling CKG as fast as rising: cell 0's TSPC precharge needs the low phase
XP10 CKG  nd    VREG VREG sg13_lv_pmos w=4u l=0.13u ng=4    $ rising CKG is timed (MMD -> retime): 4u p
.ends ckgate
