# deslo divider path

ckgate, mmd (three tspc_div23), retime and mod_reg make divpath; lshift takes
DIV and S[2:0] to the logic. One subcircuit a file: blocks/ckgate.spice,
tspc_div23.spice, mmd.spice, retime.spice, mod_reg.spice, lshift.spice, and the
parent blocks/divpath.spice. A deck that instantiates divpath includes both
parents:

    .include $ROOT/blocks/mmd.spice
    .include $ROOT/blocks/divpath.spice

(with only mmd.spice, ngspice stops with "unknown subckt ... divpath").

## How it works

ckgate. GATE (1.2 V, REF domain, asynchronous to CK) goes through three
latches at VREG, open while CK is low, high and low, each taken straight from
the one before (a clocked inverter into a clocked inverter, so no clock
overlap passes data); the first two are clocked by ckn and ckp (one and two
inverters after CK), the last by CK and ckn. The last latch's loop inverter en
feeds a NAND with CK and an output inverter. en changes only while CK is low,
so CKG passes whole CK high phases or none. A GATE edge at CK rising can
leave the first latch undecided; it has the CK high phase to settle (keeper
as strong as its input stage) before the second shuts, and the second has
the CK low phase before the AND opens. The window opens and shuts one to two
CK periods after GATE; the band search reads S before and after a window,
so its count does not depend on where the window starts.

tspc_div23 (Vaucher's cell in two TSPC flops on CKIN): the state Q (CKOUT) and
the end-of-cycle flag M (MODOUT), next-state logic merged into each flop's
first stage:

    M+ = /Q . MODIN . /M
    Q+ = /Q . (/P + /MODIN + M)     (P = 1: Q stays low one more CKIN period)

MODIN from the next cell is needed two CKIN periods after CKOUT rises. The
swallow term reads MODOUT itself, so the end of the swallow, the chain's
one-period path, is CK -> mn -> MODOUT -> xq, three stages. Every stage-1
input is a static buffered signal, each stage-3 node drives one inverter, and
the clock switch of each stage 1 sits next to its output node (no charge
sharing while the clock is high). The flops are dynamic: with CK stopped each
holds its state on one stage-3 node; a gated count is read within tens of ns.

mmd: cell 0 on CK; each CKOUT clocks the next cell; each MODOUT is the
previous cell's MODIN; the last MODIN is tied high. Modulus 8 + 4 P2 + 2 P1 +
P0. OUT = cell 0's MODOUT, one CK period high once per divider cycle. The
cells read P2, P1, P0 on the CK edges 6, 2 and 0 periods before OUT rises (P2
and P1 on ripple-delayed edges); the next read is at least 2 CK periods after
OUT rises (modulus 8). S[2:0] = the cells' CKOUTs: with P = 0 a ripple down
count of CK (each CK edge takes S to S - 1 mod 8; OUT rises on the 2 -> 1
step). S0 settles about 0.23 ns after CK and S1, S2 each about 0.25 ns later
(tt), so S is read only with CK stopped for 1 ns or more. For a window of E CK
edges, E = 8 q + ((S_before - S_after) mod 8), with q the OUT edges in the
window, less one when the window's last (E mod 8) edges hold a 2 -> 1 step.

retime: two TSPC flops, each behind its own four-inverter clock buffer (equal
chains on CKB and CK). Q = OUT taken on CKB rising, half a CK period after
the edge that made it, so the detector's DIV edge carries the buffer's and the
flop's delay, not the gate's and the cells'. QD = Q taken on the next CK
rising edge: rank 2's clock, half a CK period after DIV. OUT rises d_out after
CK and stays high one CK period; the sampling edge sits at CK/2 + d_buf, so
setup is CK/2 + d_buf - d_out and hold CK/2 + d_out - d_buf, both near CK/2,
and the buffer tracks the gate delays over corners.

mod_reg: rank 1, TSPC on REF, takes C (1.2 V) from the modulator; its output
is the third stage's node, C inverted (two stages from REF on its slow rising
edge, one on its falling: the output inverter that made it three is gone, see
doc/failures/mod_reg-rank1-clock-to-out.md), and rank 2's slave reads the
master's other node, so P still equals C; rank 2, a static master-slave flop on retime's QD
(its clock stops for microseconds in the band search), drives P. Rank 2
changes about 1.2 CK periods after OUT rises; the cells next read P at least
2 CK periods plus two cells' ripple after it. Rank 2's clock comes half a CK
period after the detector's DIV edge, so a code is taken once whether the
divider edge is at 7 % or at 93 % of T (design review, finding R4).

lshift: an inverter at VREG makes /A; a cross-coupled pmos pair at VDD with
two nmos pull-downs (2.5 times the pmos width) makes the 1.2 V pair; an
inverter at VDD drives the logic's wire. Y = A; no static current.

## Benches

Each bench drives its block from the stage before it and loads it with the
stage after it: CK and CKB from the /2's predriver and driver (2/4 um, then
3/6 um, at VREG) over 20 fF; REF, C and GATE from logic inverter pairs at VDD
over 20 fF; P from rank 2's output stage; OUT into retime; DIV into the
detector's input inverter and a level shifter; S into level shifters; Y into a
logic input over 20 fF.

- benches/ckgate.sp: CK at 2.0 GHz; GATE opened and closed at sixteen phases
  of CK; a CKG pulse is good when it starts within 200 ps of a CK rising edge,
  lasts 0.8 of CK's high time and reaches 0.9 VREG. Prints ckg_pulses,
  runt_pulses, stray_pulses, missed_pulses, tpd_ck_to_ckg_ps.
- benches/mmd.sp: ckgate + mmd + retime at 2.0 GHz (--set fck=... for
  another), the cells started from Q = M = 0 and the gate open (first OUT edge on CK edge 6),
  P changed two CK periods after each OUT edge, so the ten periods are
  11 8 15 8 9 14 10 13 11 12. Prints wrong_moduli (a missing period or a start
  on another CK edge counts), periods_checked, tpd_ck_to_out_ps (CK at the
  gate's input to OUT, both at VREG/2), tpd_ck_to_div_ps (the same CK edge to
  DIV), tpd_ckb_to_div_ps (CKB to DIV: retime's delay), retime_setup_ps and
  retime_hold_ps (retime's sampling clock ckbd against OUT's rising and
  falling edges, the least over the run), idd_ua (ckgate + mmd + retime).
- benches/modreg.sp (bench handoff, `python3 benches/deslo.py bench
  modreg`): two divpaths on one REF and one co-simulated MASH (word 0.58),
  each with its own CK start (tdck7, tdck93) so that its earliest judged DIV
  edge falls at 7 % of T after REF, the other's latest at 93 %. REF runs every
  2 ns over edges 0-5 while the modulator fills its pipeline (reset over edge
  0, word on edge 1, first moving code before edge 7), then every 6.667 ns;
  the periods starting in REF cycles 7-13 are judged against 8 + the code
  rank 1 took (one lag per copy, searched over 0-4: it comes out 1). The
  figures are withheld when the placement is off by more than 0.1 % of T.
  Prints wrong_moduli_7, wrong_moduli_93, handoff_wrong_moduli,
  judged_periods_7/93, lag_7/93, div_phase_min_pct_7, div_phase_max_pct_93,
  placement_error_pct, rank1_tcq_ps (REF at VDD/2 to rank 1's bit 0 at
  VREG/2). To place at a corner: tdck += (target - printed phase) x T.
- benches/rank1.sp: mod_reg alone, REF and C from logic inverter pairs,
  DIVCK from retime's QD stage 3 ns after REF, P into the cells' P inverters.
  Prints rank1_edges, rank2_edges, rank1_tcq_max_ps (REF at VDD/2 to a rank-1
  output at VREG/2, worst edge of three bits over five cycles),
  rank2_tcq_max_ps (DIVCK to P, worst edge).
- benches/lshift.sp: twelve 0.5 ns pulses at 4.2 ns spacing from retime's DIV
  driver stage. Prints pulses_in, pulses_out, missed_pulses, in_width_ps,
  out_width_ps, out_width_min_ps, tpd_ps (rising), tpd_fall_ps.
