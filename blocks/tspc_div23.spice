* tspc_div23 - TSPC divide-by-2/3 cell: M+ = /Q.MODIN./M, Q+ = /Q.(/P + /MODIN + M)

.subckt tspc_div23 VREG VSS CKIN P MODIN CKOUT MODOUT

* static complements of P and MODIN
XI1  pb    P     VREG VREG sg13_lv_pmos w=0.5u l=0.13u ng=1  $ P is static for >= 2 CK periods: small
XI2  pb    P     VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1  $ small
XI3  modinb MODIN VREG VREG sg13_lv_pmos w=0.6u l=0.13u ng=1 $ MODIN has two CKIN periods: small
XI4  modinb MODIN VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small

* flop Q: D = qbs . (pb + modinb + MODOUT); stage-3 node qn = /Q+
* stage 1, open while CKIN is low: xq = /D
XQ1  xq    CKIN  q1a   VREG sg13_lv_pmos w=1.2u l=0.13u ng=1  $ clock switch next to xq (no charge sharing onto xq while CKIN is high); shared by both pull-ups
XQ2  q1a   qbs   VREG  VREG sg13_lv_pmos w=1.2u l=0.13u ng=1  $ toggle pull-up (Q = 1 -> D = 0)
XQ3  q1c   pb    VREG  VREG sg13_lv_pmos w=1.5u l=0.13u ng=1  $ swallow pull-up, 4-high with the clock: 1.5u each; its inputs
XQ4  q1d   modinb q1c  VREG sg13_lv_pmos w=1.5u l=0.13u ng=1  $   are stable a whole period before, it has the low half-period
XQ5  q1a   MODOUT q1d  VREG sg13_lv_pmos w=1.5u l=0.13u ng=1  $ swallow pull-up, last of the stack
XQ6  xq    qbs   q1b   VSS   sg13_lv_nmos w=1.2u l=0.13u ng=1 $ 2-high n: qbs on top
XQ7  q1b   MODOUT VSS  VSS   sg13_lv_nmos w=1.2u l=0.13u ng=1 $ ends the swallow one period after M rises: the critical input, 1.2u
XQ8  q1b   pb    VSS   VSS   sg13_lv_nmos w=0.6u l=0.13u ng=1 $ no swallow when P = 0
XQ9  q1b   modinb VSS  VSS   sg13_lv_nmos w=0.6u l=0.13u ng=1 $ no swallow outside the MODIN period
* stage 2: yq precharged while CKIN is low, yq = /xq once CKIN is high
XQ10 yq    CKIN  VREG  VREG sg13_lv_pmos w=1.2u l=0.13u ng=1  $ precharge must finish in a 3 GHz low half-period (~150 ps): 1.2u
XQ11 yq    xq    q2a   VSS   sg13_lv_nmos w=1u l=0.13u ng=1   $ evaluate stack: discharges yq in ~25 ps
XQ12 q2a   CKIN  VSS   VSS   sg13_lv_nmos w=1u l=0.13u ng=1   $ clocked foot
* stage 3: qn = /yq while CKIN is high, held while low
XQ13 qn    yq    VREG  VREG sg13_lv_pmos w=1.5u l=0.13u ng=1  $ drives one inverter (~4.5 fF)
XQ14 qn    yq    q3a   VSS   sg13_lv_nmos w=1.2u l=0.13u ng=1 $ 2-high pull-down, 1.2u: as fast as XQ13
XQ15 q3a   CKIN  VSS   VSS   sg13_lv_nmos w=1.2u l=0.13u ng=1 $ clocked foot
* outputs: qs = Q, qbs = /Q, CKOUT = Q buffered off the toggle loop
XQ16 qs    qn    VREG  VREG sg13_lv_pmos w=1.5u l=0.13u ng=1  $ stage-3 node sees only this inverter (~4.5 fF)
XQ17 qs    qn    VSS   VSS   sg13_lv_nmos w=0.75u l=0.13u ng=1 $ balanced
XQ18 qbs   qs    VREG  VREG sg13_lv_pmos w=2u l=0.13u ng=2    $ drives 4 logic gates + the CKOUT inverter (~20 fF)
XQ19 qbs   qs    VSS   VSS   sg13_lv_nmos w=1u l=0.13u ng=1   $ balanced
XQ20 CKOUT qbs   VREG  VREG sg13_lv_pmos w=4u l=0.13u ng=4    $ next cell's clock (~20 fF) + 5-10 fF wire: 4u p, ~30 ps edges
XQ21 CKOUT qbs   VSS   VSS   sg13_lv_nmos w=2u l=0.13u ng=2   $ balanced

* flop M: D = qbs . MODIN . mbs; stage-3 node mn = /M+
XM1  xm    CKIN  m1a   VREG sg13_lv_pmos w=1u l=0.13u ng=1    $ clock switch next to xm, as XQ1
XM2  m1a   qbs   VREG  VREG sg13_lv_pmos w=1u l=0.13u ng=1    $ parallel pull-up
XM3  m1a   MODIN VREG  VREG sg13_lv_pmos w=1u l=0.13u ng=1    $ parallel pull-up
XM4  m1a   mbs   VREG  VREG sg13_lv_pmos w=1u l=0.13u ng=1    $ parallel pull-up
XM5  xm    qbs   m1b   VSS   sg13_lv_nmos w=1u l=0.13u ng=1   $ 3-high n stack, latest input on top: 1u each
XM6  m1b   mbs   m1c   VSS   sg13_lv_nmos w=1u l=0.13u ng=1   $ 3-high n stack
XM7  m1c   MODIN VSS   VSS   sg13_lv_nmos w=1u l=0.13u ng=1   $ 3-high n stack (MODIN settled long before)
XM8  ym    CKIN  VREG  VREG sg13_lv_pmos w=1.2u l=0.13u ng=1  $ precharge, as XQ10
XM9  ym    xm    m2a   VSS   sg13_lv_nmos w=1u l=0.13u ng=1   $ evaluate, as XQ11
XM10 m2a   CKIN  VSS   VSS   sg13_lv_nmos w=1u l=0.13u ng=1   $ clocked foot
XM11 mn    ym    VREG  VREG sg13_lv_pmos w=1.5u l=0.13u ng=1  $ as XQ13
XM12 mn    ym    m3a   VSS   sg13_lv_nmos w=2u l=0.13u ng=2 $ 2-high pull-down: OUT's rising edge, CK -> OUT is retime's setup path
XM13 m3a   CKIN  VSS   VSS   sg13_lv_nmos w=2u l=0.13u ng=2 $ clocked foot, as XM12
* outputs: MODOUT = M, mbs = /M
XM14 MODOUT mn   VREG  VREG sg13_lv_pmos w=3u l=0.13u ng=3    $ 3u p: OUT's rising edge into retime (~12 fF) in ~30 ps
XM15 MODOUT mn   VSS   VSS   sg13_lv_nmos w=1u l=0.13u ng=1   $ falling edge is not timed: 1u
XM16 mbs   MODOUT VREG VREG sg13_lv_pmos w=0.6u l=0.13u ng=1  $ static /M for the logic (5 gates, a CKIN period to settle): small, light on MODOUT
XM17 mbs   MODOUT VSS  VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 $ balanced

.ends tspc_div23
