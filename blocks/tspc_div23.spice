* tspc_div23 - one divide-by-2/3 cell of deslo's multi-modulus divider, in
* true single-phase clock (TSPC) logic at VREG (1.0 V). Chained x3 in mmd.
*
* What it does (Vaucher's cell, in our own two-flop form): two TSPC
* rising-edge flops on CKIN, the state Q (= CKOUT) and the end-of-cycle flag
* M (= MODOUT), next-state logic merged into each flop's first stage:
*     M+ = /Q . MODIN . /M        (MODOUT: one CKIN period high, once per
*                                  period of MODIN, on the last low CKIN
*                                  period of Q)
*     Q+ = /Q . (/P + /MODIN + M) (toggle; with P = 1, Q stays low for one
*                                  more CKIN period: divide by 3)
* MODIN (from the next cell, which clocks on CKOUT rising) is needed two CKIN
* periods after CKOUT rises, not one: the next cell's clock-to-out has a
* whole extra CKIN period (the speed path of the chain).
* P is read only on the CKIN edge that raises M: in the chain the cells read
* P2, P1, P0 on the CK edges 6, 2 and 0 periods before the MMD output rises,
* and the next read is >= 2 CK periods (plus two cells' ripple) after it;
* mod_reg rank 2 changes one CK period (plus its delays) after it (design
* review R4: the cells read P after rank 2 has settled).
* With P = 0 the cell is a toggle flop: the CKOUTs of the chain are a ripple
* (down) count of CK. MODIN of the last cell is tied high.
* Every stage-1 input is a static signal (buffered outputs, never a flop's
* dynamic stage-3 node), and each stage-3 node drives one inverter only.
*
* Budget (architecture, tspc_div23 row): 2.0 GHz input at ss (VREG 0.97 V,
* 125 C) with margin; designed at tt for about 3 GHz; reads P only after
* rank 2 has settled.
* Status: first cut, simulated at tt only (benches/mmd.sp).
* The states are dynamic (TSPC): with CKIN stopped each flop holds its output
* on one floating stage-3 node; the gated count is read within tens of ns.

.subckt tspc_div23 VREG VSS CKIN P MODIN CKOUT MODOUT

* ---- static complements of P and MODIN (both settle long before use) -------
XI1  pb    P     VREG VREG sg13_lv_pmos w=0.5u l=0.13u ng=1  $ P is static for >= 2 CK periods: small
XI2  pb    P     VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1  $ small
XI3  modinb MODIN VREG VREG sg13_lv_pmos w=0.6u l=0.13u ng=1 $ MODIN has two CKIN periods: small
XI4  modinb MODIN VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small

* ---- flop Q: D = qbs . (pb + modinb + MODOUT); stage-3 node qn = /Q+ -------
* stage 1, transparent while CKIN is low: xq = /D (the clock switch sits next
* to xq, so no inner node shares charge onto it while CKIN is high). The swallow term reads
* MODOUT itself (not /M through two more gates), so the end of the swallow,
* the chain's 1-period path, is CK -> mn -> MODOUT -> xq: three stages.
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
* outputs: qs = Q and qbs = /Q (static, for the logic), CKOUT = Q buffered from
* qbs: the next cell's clock (~20 fF) and the S wire stay off the toggle loop
XQ16 qs    qn    VREG  VREG sg13_lv_pmos w=1.5u l=0.13u ng=1  $ stage-3 node sees only this inverter (~4.5 fF)
XQ17 qs    qn    VSS   VSS   sg13_lv_nmos w=0.75u l=0.13u ng=1 $ balanced
XQ18 qbs   qs    VREG  VREG sg13_lv_pmos w=2u l=0.13u ng=2    $ drives 4 logic gates + the CKOUT inverter (~20 fF)
XQ19 qbs   qs    VSS   VSS   sg13_lv_nmos w=1u l=0.13u ng=1   $ balanced
XQ20 CKOUT qbs   VREG  VREG sg13_lv_pmos w=4u l=0.13u ng=4    $ next cell's clock (~20 fF) + 5-10 fF wire: 4u p, ~30 ps edges
XQ21 CKOUT qbs   VSS   VSS   sg13_lv_nmos w=2u l=0.13u ng=2   $ balanced

* ---- flop M: D = qbs . MODIN . mbs; stage-3 node mn = /M+ -----------------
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
* outputs: MODOUT = M (in cell 0 the MMD output into retime); mbs = /M static
XM14 MODOUT mn   VREG  VREG sg13_lv_pmos w=3u l=0.13u ng=3    $ 3u p: OUT's rising edge into retime (~12 fF) in ~30 ps
XM15 MODOUT mn   VSS   VSS   sg13_lv_nmos w=1u l=0.13u ng=1   $ falling edge is not timed: 1u
XM16 mbs   MODOUT VREG VREG sg13_lv_pmos w=0.6u l=0.13u ng=1  $ static /M for the logic (5 gates, a CKIN period to settle): small, light on MODOUT
XM17 mbs   MODOUT VSS  VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 $ balanced

.ends tspc_div23
