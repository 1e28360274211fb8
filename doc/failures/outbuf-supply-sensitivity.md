# outbuf: delay moves about 230 ps per volt of VDD

Seen: benches/outbuf.sp (VDD -20 mV and +20 mV at 3.41 GHz, delay from the
tank's zero crossing to FAR through VDD/2): delay_ps_per_v 227.6 at tt, 243.4
at ss, 181.3 at ff, against <= 40 ps/V (architecture row outbuf, design review
R10). The same figure for the first cut (2 um input) was 231.9 at tt.

Cause: the delay from tank to OUT (about 110-170 ps of CMOS inverters) falls
as VDD rises, by about 1.3 of itself per volt; the spine (about 55 ps, linear)
adds nothing at VDD/2. Only a chain whose CMOS delay does not see VDD meets
40 ps/V, which needs a regulated rail under the whole chain.

Why the regulated supply is not built here: a rail inside the cell must sit
at or below about 1.0 V to regulate at VDD's ripple trough of 1.12 V at ss.
(1) If OUT swings from that rail, FAR is centred near 0.5 V, and a 1.2 V clock
tree switching at VDD/2 sees about 42 % duty. (2) If only the chain before the
driver is regulated and the driver's gates are level-shifted (NMOS gate
0-1.0 V, PMOS gate ac-coupled down from VDD), the driver needs 1.35-1.5 times
its width for the same 30 ohm at 1.0 V of gate drive, and its gates then take
more charge than at 1.2 V. Today's cell already takes 3.45 mA at ff against
3 mA, with the spine alone taking 1.64 mA there (ideal driver, 1.26 V), so
the regulated cell would miss 3 mA by more.

Where the slope comes from (a scratch copy of the bench, not a project file,
tt): with every stage before the driver on an ideal fixed 1.2 V rail and only
the driver and the corrector on VDD, delay_ps_per_v is 27.1 (rise) and 3.3
(fall), and that front takes 1.29 mA of the 3.0 mA. The same front on a fixed
1.0 V rail driving the driver's gates directly gives no clock at all (the
PMOS gate never rises above 1.0 V, 0.2 V short of VDD): the driver's PMOS
gate needs a level shift from such a rail.

Attempts recorded: (1) the first cut measured, 231.9 ps/V at tt; (2) the
present cell, 227.6/243.4/181.3 ps/V at tt/ss/ff; (3) the front on a fixed
rail (1.2 V: 27.1 ps/V; 1.0 V without a level shift: no clock), which shows
that a regulated front with a level-shifted driver would meet 40 ps/V, at the
current cost above. Status: unmet, best
figure 181.3 ps/V (ff); it needs a decision on the buffer's supply and
current budget (a regulated rail with more than 3 mA, or a clock tree on the
buffer's regulated rail).

## Second round: a regulated front inside the cell

Tried: the stages before the driver on a rail vr made inside the cell, the
driver on VDD with its NMOS gate driven from vr and its PMOS gate ac-coupled
(18 um x 18 um MIM) and biased through 7.9 kohm from a PMOS diode on VDD, so
both gate drives are set by vr or referred to VDD. The TN side carried a
passive copy of TP's load (the 8 um MIM into an 18 fF MIM). Runs: a scratch
runner (build/run/outbuf2/trial.py, not a project file) put each candidate
netlist in place of the outbuf subcircuit and ran benches/outbuf.sp, with
extra probes of internal nodes, at the corner given.

With an ideal 1.045 V source as vr, the driver alone gave 8.5 ps/V at tt:
the driver is not the problem. The rail is. Its load is the front's
switched capacitance, about 1.4 mA at 3.41 GHz (tt), a conductance of
2-3 mS, on a 5.4 pF MIM; it must hold within about 0.06 V/V of VDD with
0.1 V of headroom at ss (VDD 1.12 V at the ripple's trough).

Attempts (a rail of about 1.0 V is what 0.1 V of dropout leaves):
1. Flipped follower (PMOS follower from a 0.54 V NMOS-diode reference,
   diode-connected PMOS at its drain mirroring into a 40 um pass device,
   60 uA sink): vr sagged to 0.94 V; the sink limited the pass current to
   about 2.4 mA and the chain stalled on the rail's ~25 ns relaxation.
2. The same with a 400 um pass device and a short follower (10-40 um,
   0.13 um): it settles, 95.4 ps/V at tt (3.19 mA), then 34.5 ps/V with
   the diode at 3 um; vr still moved 0.11-0.25 V per volt: the short
   follower's output conductance (its drain follows VDD) and the pass
   device near triode at 0.15 V drop.
3. An amplifier (degenerated NMOS pair, 20 uA) driving a 400 um x 0.4 um
   pass device with 7 pF at its gate: never settled; the pair's few uA
   cannot move the pass gate 0.1 V in the nanoseconds in which the front's
   load steps by 1.3 mA at the start, and the chain fell into the same
   relaxation.
4. Flipped follower with long channels where the rail's line regulation is
   set (follower 120 um x 0.4 um, sink 18 um x 2 um, pass 400 um, diode
   3 um): vr slope 0.06 V/V, delay_ps_per_v 18.2 at tt and 28.6 at ff
   (meets 40), but rise/fall 90.9/91.8 ps at tt and 88.6/93.4 ps at ff
   (driver 32/64 um), 3.28 mA at tt and 3.50 mA at ff, and no clock at ss
   (125 C, 1.14 V): at 1.04 V and 125 C stage 3 reaches only 0.79 V and the
   driver's NMOS gate never falls below 0.54 V. Wider stages 2 and 3
   (NMOS 5 and 14 um, 6 and 16 um; also 5 and 14 um with the pre-drivers
   at 10 and 18 um) did not bring it back, nor did removing the duty
   corrector.
5. What the front needs at ss (125 C, 1.14 V), on an ideal source as vr:
   attempt 4's front (with the PMOS gate's level held by a clamp PMOS to
   the bias diode and 210 kohm to VDD instead of the resistor to vb) gives
   no clock at 1.04 V, and at 1.10 V a clock at 3.41 GHz only. A
   four-inversion front (one pre-driver, 14/30.8 um, into both driver
   gates) on 1.04 V: no clock, its output reaches 0.35 V. A six-inversion
   front with fan-out at most 2 (3, 4, 7, 14 um NMOS, then 10 and 18 um
   pre-drivers) on 1.04 V: a clock at 3.41 GHz (fall slope -95 ps/V, the
   chain marginal), none at 3.54 GHz, where the third stage reaches only
   0.79 V and the signal dies by the pre-drivers; the same with P/N 2.2
   instead of 1.6: no clock.
6. The duty corrector sensing the pre-driver node gd against vr/2 (its
   dividers moved from OUT and VDD to gd and vr, its pair's inputs
   swapped for five inversions), six-inversion front (3, 4, 7, 14 um NMOS,
   pre-drivers 10 and 18 um, P/N 1.6), driver 32/64 um. Cause found: with
   the PMOS gate ac-coupled, a stalled chain leaves OUT floating near
   VDD/2, where a corrector on OUT sees no error and keeps the stall; on
   gd a stall reads as a rail. On an ideal 1.04 V rail at ss: a clock at
   both frequencies, 15.7 ps/V, duty 50.4 %, rise/fall 93.8/90.5 ps. On
   the real rail (attempt 4's, 5.4 pF): tt 25.4 ps/V, 94.4/91.6 ps,
   3.50 mA; ff 34.3 ps/V, 94.3/91.6 ps, 3.66 mA; ss no clock, the rail
   relaxing with the chain.
7. The rail's loop: the pass device mirrors the diode at x with ratio N,
   so its gain is N x gm(follower) / (load conductance), and the pole at x
   falls as 1/N (the diode's current is the load's over N, into the pass
   device's gate). With N = 133 and 5.4 pF it rings near dropout at ss;
   with N = 20 and 20 pF it is stable at ss but regulates 0.25-0.44 V/V
   (140-200 ps/V at ss; 55 at tt, 49 at ff; 3.9-4.2 mA). N = 133 with
   20 pF and the corrector's tail cut to 0.75 uA (its 2.5 uA made a 15 ns
   limit cycle through the high-gain chain): stable, ss runs at 3.41 GHz
   (66 ps/V: the pass device near triode at 80 mV drop), not at 3.54 GHz,
   where a stall drops the load by 1 mA, the rail rises 40 mV, the input
   inverter's trip point moves while its self-bias lags, and the chain
   stalls again on the way back. On an ideal rail the front runs at ss
   down to 1.00 V at both frequencies only at the sizes of attempt 6.
8. Attempt 7's rail with only the stages up to the fourth on vr and one
   pre-driver (14/32.2 um) on VDD driving both driver gates directly (no
   MIM), the corrector on its output against VDD/2: tt runs, but 111 ps/V
   on the fall and duty 42.6 %: a stage on VDD fed from vr switches at a
   level that moves with VDD.

Status after the second round: unmet, the cell stays on VDD (227.6 ps/V
at tt). The front on a 1.0 V rail is too slow at ss 125 C with these
sizes, and larger stages cost current that the buffer does not have
(the note on the 90 ps edge at FAR). What would close it: a rail whose load regulation
holds within about 10 mV for the front's 1 mA steps and whose line
regulation stays under 0.06 V/V at 80 mV of drop (a pass device in
saturation there: about 1000 um at 1.5 mA, with a loop that stays stable
with that gate), the corrector on gd with a small gain, and a front with
margin at ss down to 1.0 V; or a supply decision for the buffer (a clock
tree on its own regulated rail).

Attempt 4's rail and driver, for the next try (the front on vr: input
3/6.6 um, stages 4/8.8, 10/22, then 8/17.6 um into gd and 14/30.8 um into
pd; five inversions, so the corrector's pair has its inputs swapped):

    XMPR vref IB2 VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2
    XMNR vref vref VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
    XMSK x vref VSS VSS sg13_lv_nmos w=18u l=2u ng=1
    XMF  x vref vr vr sg13_lv_pmos w=120u l=0.4u ng=30
    XMD  x x VDD VDD sg13_lv_pmos w=3u l=0.13u ng=3
    XMP  vr x VDD VDD sg13_lv_pmos w=400u l=0.13u ng=200
    XCV  vr VSS cap_cmim w=60u l=60u
    XCG  pd gq cap_cmim w=18u l=18u
    XRG  gq vb VSS rppd w=0.5u l=15u
    XMBS vb vref VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
    XMBD vb vb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
    XCB  vb VDD cap_cmim w=20u l=20u
    XS5N OUT gd VSS VSS sg13_lv_nmos w=32u l=0.13u ng=32
    XS5P OUT gq VDD VDD sg13_lv_pmos w=64u l=0.13u ng=32

## Third round: the front on VREG (the proposed change 2)

Tried: the second change of the page on the supply's paths (doc/supply_noise_changes.md,
section 2) and the review findings on it (C8-C14): the front on VREG, the loop's 1.0 V; the
spine driver on VDD, its NMOS gate driven 0 to VREG by a VREG pre-driver, its PMOS gate
through a MIM from the other pre-driver with its dc held at vb (a 1/0.13 um PMOS diode from
VDD into 100 kohm of rhigh, 1.35 pF from vb to VDD) through 7.9 kohm; the duty corrector on
the NMOS pre-driver's node gd against VREG/2; ports VDD VREG VSS IB2 TP TN OUT. Runs: a
scratch runner (build/scratch/outbuf/run.py, not a project file) put each candidate in place
of the outbuf subcircuit and ran a copy of the bench with a VREG source
(build/scratch/outbuf/outbuf.sp, not a project file: 3.41 and 3.54 GHz, then 3.41 GHz at VDD
-20/+20 mV with VREG held and at VREG -20/+20 mV with VDD held, the current of each rail;
benches/outbuf.sp now makes the same runs), at the corner given, on the working tree after
commit 415a6b0. VREG at ss and VDD 1.12 V is 0.971 V at the loop's draw and 0.962 V at 12 mA
(`python3 benches/deslo.py deck benches/ldo.sp --corner ss --set dconly=1`, the same tree),
so ss was run at VDD 1.12 V and VREG 0.97 V; the bench's own VREG at ss (`deslo.py bench`)
would be 0.981 V.

1. Five inversions: self-biased input inverter 3/6 um, stages 4/8 and 8/16 um, pre-drivers
   12/24 (gd) and 16/32 um (pd), driver 36/80 um, 18 x 18 um MIM to the PMOS gate (candA2).
   tt: 14.7 ps/V of VDD at 3.41 GHz, but no clock at 3.54 GHz, nor at VREG -20 mV: stage 3
   (fan-out 3.5 into the pre-drivers) swings 0.24-0.99 or 0.03-0.77 V by turns.
2. Six inversions at the sizes of the second round's attempt 6 (input 3/6, stages 4, 7 and
   14 um NMOS, pre-drivers 12 and 16 um, P/N 2, driver 36/80 um; candB). tt: 15.3 ps/V of
   VDD (rise -3.1, fall 15.3), 622 ps/V of VREG, rise/fall 95.7/89.0 ps, duty 49.8 %,
   1.64 mA from VDD and 1.94 mA from VREG (3.58 mA), tank load 13.8/13.5 fF; ss at VDD
   1.12 V and VREG 0.97 V: no clock. Probed (VREG 0.96 V): the input inverter's output
   swings only 0.17-0.82 V for 0.18-0.80 V at its gate (no gain), stage 2 0.20-0.88 V, stage
   3 stalls.
3. A resistor-loaded NMOS input stage for gain (5 um, 200 uA from a 0.5 um replica diode fed
   20 uA from the IB2 mirror, 1.6 kohm to VREG; the TN side an equal stage into an equal
   load), ac-coupled into the self-biased inverter that takes the corrector's current, then
   stages, pre-drivers and driver. First at P/N 2.5 with stages 3, 6, 12 um, pre-drivers 12
   and 16 um and driver 36/96 um (candD): tt 14.7 ps/V, 4.09 mA (1.69 VDD + 2.40 VREG), no
   clock at VREG -20 mV; ss 1.12 V with VREG 0.96-0.97 V no clock, nor with P/N 1.6, 2, 3 or
   3.5, the corrector's tail from 0.2 to 6 uA, or wider stages. Then P/N 2, stages 3, 5,
   9 um, pre-drivers 9 and 14 um, driver 32/80 um (candE), the best of the round:

   | run (candE) | ps/V of VDD | ps/V of VREG | rise/fall ps | duty % | VDD/VREG mA | tank fF |
   |---|---|---|---|---|---|---|
   | tt | 16.6 | 521 | 95.2/86.6 | 53.9 | 1.58/2.05 | 10.6/10.6 |
   | ff | 13.1 | 488 | 96.2/86.4 | 54.4 | 1.80/2.34 | 10.9/10.9 |
   | ss, VDD 1.14 V, VREG 1.04 V | 20.3 | 475 | 93.2/87.5 | 52.6 | 1.40/1.88 | 10.1/10.2 |
   | ss, VDD 1.12 V, VREG 1.04 V | 19.9 | 472 | 93.2/87.6 | 52.4 | 1.38/1.88 | 10.1/10.2 |
   | ss, VDD 1.14 V, VREG 0.981 V | no clock | | | | | |
   | ss, VDD 1.12 V, VREG 0.97 V | no clock | | | | | |
   | ss at -40 C, VREG 1.0 V | no clock | | | | | |

   With the tank still (its dc operating point, ff at VDD 1.26 V, VREG 1.03 V) the cell draws
   0.40 mA from VDD and 0.91 mA from VREG at -40 C, 0.83 and 1.68 mA at 125 C (review C12:
   the DC-coupled front sits at its trip points, the driver's PMOS partly on at vb). The
   PMOS gate's hold (7.9 kohm, 24 x 24 um MIM) has its corner at 23 MHz, under the 50 MHz
   that review C11 asks for; it was not raised, the cell failing at ss first.

Cause: the kit's inverters have no gain at 3.5 GHz on 0.97 V at ss and 125 C. The
small-signal gain at 3.5 GHz of a self-biased 3/6 um inverter into a 4/8 um one (ac run,
build/scratch/outbuf/ac1, not a project bench) at 0.97/1.00/1.04/1.14 V: 0.92/1.05/1.23/1.75
at ss (125 C), 0.29/0.36/0.48/0.96 at ss and -40 C, 1.00/1.16/1.39/2.05 at tt, 1.31/1.51/
1.80/2.60 at ff. A chain of ac-coupled self-biased inverters (fan-out 1.5) from a 0.3 V sine
at 3.54 GHz decays at 0.96 V at ss, decays more slowly at 1.04 V and grows at 1.14 V; a
DC-coupled chain of fan-out 1.5 or 2 fed a full-swing square (20 ps edges) at 3.54 GHz loses
its swing within three to five stages at 0.96 and 1.00 V at ss for every P/N from 2 to 4
(build/scratch/outbuf/fo, not project benches). A CMOS front therefore needs about 1.04 V at
ss and 125 C (attempt 3 runs there); VREG gives 0.97 V there. The committed cell on VDD is
itself near this edge: at ss and VDD 1.12 V it gives a clock at 3.41 GHz and none at
3.54 GHz (note on the ss chain stall). A resistor-loaded stage has gain on 0.97 V (the input
stage of attempt 3 swings 0.15-0.87 V at ss), but one that slews the pre-drivers' 100-150 fF
in 30 ps takes 2-5 mA.

The supply ripple, beside the speed (review C8): the front's delay moves 472-622 ps per volt
of VREG (candB and candE above), more than the review's 300-500 estimate. The regulator
(benches/ldo.sp as it stands uncommitted in the working tree) passes 0.15-0.18 of VDD's
5 MHz ripple at tt (6.0-7.1 mV pp of VREG for 40 mV pp of VDD; `python3 benches/deslo.py
deck benches/ldo.sp --corner tt`) and its 5 MHz PSRR at tt and VDD 1.12 V is 6.4-9.1 dB, so
the buffer's share would be 16.6 ps/V x 40 mV + 521 ps/V x 6.0 mV = 3.8 ps pp at tt against
1.6 ps pp (the committed cell: 9.1 ps pp). Holding 1.6 ps pp at 500 ps/V needs VREG's 5 MHz
ripple under 1.9 mV pp, a 5 MHz transfer under 0.047 (-26.5 dB), at every corner and at
1.12 V.

Status after the third round: unmet; the VREG route fails at ss (no clock at VREG 0.97 V,
nor at the bench's 0.981 V) and misses the ripple share at the regulator's present 5 MHz
transfer even where it runs. blocks/outbuf.spice keeps the committed cell (ports VDD VSS IB2
TP TN OUT), since a cell with no clock at ss would be weaker than the one it replaces. Best
figures of the round: candE, 13.1-20.3 ps/V of VDD at tt, ff and ss (ss only with VREG at
1.04 V), 472-521 ps/V of VREG, edges 93-96 ps (rise), duty 52.4-54.4 %, 3.3-4.1 mA from
both rails. What would close it needs a decision above the cell: a rail for the front of at
least about 1.04 V at ss and VDD 1.12 V with its 5 MHz ripple under about 2 mV pp (80 mV of
dropout: the second round's in-cell rail failed there), or a front that is not CMOS
inverters.

## Fourth round: fronts whose delay does not follow VDD

Tried: the three kinds the brief of this round named (stages on VDD whose current rises with
VDD; a current-mode front; an own idea), three recorded attempts, at tt unless stated. Runs: a
scratch runner (build/scratch/outbuf4/run.py, not a project file: round three's runner pointed
at benches/outbuf.sp) put each candidate in place of the outbuf subcircuit and ran
benches/outbuf.sp; probe.py and xing.py beside it (not project files) ran one 300-cycle
transient and read internal nodes and their crossing times at VDD -20/+20 mV. Working tree
after commit 4451141 (benches/outbuf.sp, benches/spice.py, blocks/coil.spice and
blocks/spine.spice as committed there). Several runs replace part of the cell by an ideal
stand-in (a B source), named as such; those bound what a real circuit could reach and are not
candidates. Run folders are build/scratch/outbuf4/r_NAME (bench) and p_NAME, x_NAME (probes).

1. Stages before the driver starved, their current made proportional to VDD (ideal bias:
   a B source I = 100 uA x VDD/1.2 into NMOS and PMOS diodes, starvers 0.2 um long mirrored
   from them). All three stages starved and DC-coupled (input inverter, stage 2, stage 3;
   starver ratios 2/3/15 and 3/6/20, corrector tail 10 and 2.5 uA; r_a2x, r_a2y): no clock,
   FAR sits at a rail for 20 to 40 input cycles by turns (p_a2y): the starved chain's duty
   moves so steeply with the input offset that the corrector limit-cycles at about 25 ns.
   Stage 3 alone starved, the stages before it on an ideal fixed 1.2 V rail (r_e3):
   -36.5/-83.1 ps/V (rise/fall), no better than the same stage unstarved (-33.1/-73.4, r_d1).
   What the stages after a perfect front cost: an ideal VDD-ratiometric square timed by the
   tank (V = VDD x (1 + tanh(8 x (TP - TN)))/2, about 20 ps edges) straight into the committed
   driver gives -24.4/-35.5 ps/V (r_i4), through an unstarved fan-out-3 pre-driver (30/70 um)
   -69.7/-75.6 (r_i5), through the committed stages 2 and 3 -162.2/-154.2 (r_i1).
   Cause: a driver whose gates swing 0..VDD moves 24-36 ps/V by itself, and each CMOS stage on
   VDD before it adds 30-70 ps/V; starving with I ~ VDD keeps a stage's ramp ratiometric, but
   the driver's turn-on and a starved pre-driver's edge are not, and a starved DC-coupled chain
   is too steep for the corrector. Making the front ratiometric cannot reach 40 ps/V while the
   driver's gates are driven from VDD.

2. CML front on VDD (NMOS pair 2 x 4 um from the tank through 8 x 8 um MIMs, gates at a
   replica level 0.94 V, tail 400 uA mirrored from IB2, 1.6 kohm rppd loads), a self-biased
   CMOS converter on VDD (8/16 um) ac-coupled into self-biased pre-drivers on VREG (8/16 and
   12/24 um), the driver's NMOS gate from VREG and its PMOS gate ac-coupled (28 x 28 um MIM,
   7.9 kohm to the VDD-referred diode level vb), 40/100 um (B1; r_B1tt): no clock at tt. The
   CML gives 0.42-0.53 V pp at 300-500 uA of tail as the converter grows from 4/8 to 8/16 um
   (p_B1, p_B1b to p_B1e), under its I x R of 0.63-0.65 V and falling as the converter grows:
   the load's RC limits it, not the tail; the converter swings 0.17-0.84 V, the pre-drivers
   0.17-0.82 V (p_B1e).
   The back end behind ideal fronts shows what this kind can reach (pre-drivers 12/24 and
   16/32 um on VREG, driver 32/80 um, PMOS gate through 24 x 24 um):

   | front (ideal stand-in), run | ps/V of VDD (rise, fall) | ps/V of VREG (rise, fall) | rise/fall ps | mA VDD/VREG |
   |---|---|---|---|---|
   | fixed-amplitude square (0..1.2 V at any VDD), tt, r_bA1f_tt | -3.1, 18.7 | -42.0, -156.9 | 93.2/94.2 | 1.65/0.86 |
   | the same, ff, r_bA1f_ff | -1.2, 14.0 | -51.5, -132.7 | 91.2/93.1 | 1.82/0.91 |
   | the same, ss (VREG 0.981 V), r_bA1f_ss | -12.9, 29.1 | -7.4, -195.0 | 93.3/95.0 | 1.41/0.80 |
   | the same, ss at VDD 1.12 V, VREG 0.97 V, r_bA1f_ss112 | -14.1, 30.1 | -1.9, -205.0 | 93.4/95.0 | 1.38/0.79 |
   | VDD-ratiometric square (0..VDD), tt, r_bA1 | -45.4, -9.1 | -42.0, -156.9 | 93.2/94.2 | 1.65/0.86 |
   | ratiometric square through a VDD inverter (8/16 um), tt, r_bB1 | -105.2, -70.7 | -42.8, -155.2 | 91.9/93.8 | 2.17/0.85 |
   | ratiometric square into a starved VREG stage (1.2 mA from IB2), tt, r_bA4 | -37.5, -17.3 | -118.7, -175.7 | 82.7/92.8 | 1.57/1.13 |

   (The stand-in draws nothing; duty 49.5, 49.3, 51.4, 51.8, 49.5, 49.0, 42.8 % without a
   corrector.) With a fixed-amplitude input the back end meets 40 ps/V of VDD at every corner
   and runs at ss with VREG 0.97 V. Crossing times of internal nodes (x_bA1, x_bA1f) show why
   a ratiometric input does not: the pre-drivers' outputs move -16 to -28 ps/V with a
   ratiometric input and within 1 ps/V with a fixed one; a pre-driver's delay goes as the
   inverse of its input's swing, and an ac-coupled swing from a VDD stage is VDD x the
   coupling ratio. Cause: the front must hand the fixed-level stages a swing that does not
   follow VDD; a CMOS converter on VDD cannot (and adds 60 ps/V of its own), a CML can but
   not at the swing and load the pre-drivers need within the current (an estimate: 60-100 fF
   of pre-driver gate behind a MIM needs 1.5-2.5 mA of tail for 0.6 V in 25 ps). And the
   pre-drivers on VREG cost 133-205 ps per volt of VREG, 0.5-1.4 ps pp at 4-7 mV pp of VREG:
   the bound's share at ss and 1.12 V is 30.1 x 0.040 + 205 x 0.004..0.007 = 2.0-2.6 ps pp
   against 1.6.

3. Own idea: the CML front into a differential converter on VREG, and both driver gates
   ac-coupled to fixed levels, the NMOS gate through a MIM (20 x 20 um in bN1, 22 x 22 um in
   C1-C4) and 7.9 kohm to an NMOS diode fed 20 uA from IB2 (0.54 V), so that VREG sets only
   the pre-drivers' swing, not the driver's gate level. Behind the ideal fixed-amplitude square (bN1, r_bN1, tt): -2.4/17.0
   ps/V of VDD, -67.9/-73.5 per volt of VREG (from -42.0/-156.9), rise/fall 91.9/95.7 ps,
   1.67/0.87 mA: a share of 17.0 x 0.040 + 73.5 x 0.004..0.007 = 0.97-1.19 ps pp at tt.
   The real front (CML 300-400 uA, 1.6-1.7 kohm, ac-coupled through 7-9 um MIMs into two
   VREG inverters 4/8 or 5/10 um, cross-coupled keepers 0.6-1.5 um or none, a VREG stage
   5/10 or 8/16 um, pre-drivers 8/16 and 12/24 um, driver 44/100 um; C1-C4, probes p_C1*,
   p_C2*, p_C3*, p_C4*) gives no steady clock at tt: the CML's 0.4-0.5 V pp at the latch
   inputs does not flip keepers strong enough to regenerate (C2: the latch stays put; C1, with
   its inputs self-biased, relaxes every ~40 input cycles), and without keepers two VREG
   inverters reach only 0.02-0.91 V (C4d), so the chain stalls and restarts every 80-100
   input cycles. With both driver gates ac-coupled a stalled chain holds OUT at 0.83 V, which
   a corrector on OUT reads as a high mean and keeps (C3); with the corrector on the last
   VREG node against VREG/2 instead (C4) the chain still stalls and restarts.

Also found: a candidate that sets a global `.param wt` (as a2 and A1c first did) silently
retunes the bench's stand-in tank (the bench's own `wt` is its angular frequency) and the
operating point fails; the scratch candidates were renamed (wtl). The committed cell sets no
global parameter.

Status after the fourth round: unmet; blocks/outbuf.spice keeps the committed cell (a
candidate with no clock at tt would be weaker). Best figures of the round are those of the
back end behind an ideal fixed-amplitude front (not a cell): 14.0-30.1 ps/V of VDD at tt, ff,
ss and ss 1.12 V, 133-205 ps per volt of VREG with the NMOS gate from VREG, 73.5 with both
gates ac-coupled (tt), edges 91-96 ps (a larger driver is needed for 90). What would close
it: a front that hands the fixed-level pre-drivers a full swing that does not follow VDD
(a front on a rail of its own with its 5 MHz ripple under about 2 mV pp, as the third round
found, or a CML of 1.5-2.5 mA), and the pre-drivers on a rail quieter than VREG or with their
swing ac-coupled as in attempt 3.
