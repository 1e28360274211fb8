deslo design review table
=========================

Every finding of the design reviews (the review of the plan, R1-R9; the
review of the first loop and of the revised plan, R10-R21; the review of the
built design, R22-R26), every case of the second review of the plan, and every
finding of the review of the changes made for R23 and R26 (C1-C19), with its
failing case, its severity, the fix or the reason for none, and the test or
run that shows it. A result names
the run that made it; "not run" and "not built yet" say so plainly. Rows of
the sign-off (``deslo:spec:NAME``) are judged by ``signoff run
signoff/deslo.toml``; what fails stands on ``signoff/pending``. "Run of 1b89242" is
``signoff run signoff/deslo.toml`` in ``.ci/run`` on a clean clone of commit 1b89242
(2026-12-21); its figures are in that run's ``build/signoff/deslo/spec/values.csv`` and the
benches' logs.

Severity: *serious* stops a row of the specification or the loop itself;
*minor* costs margin or a corner case; *budget* corrects a share of a budget.

.. list-table:: Design review of the plan (R1-R9)
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - R1
     - a plain binary search over 256 cycles at /22 ends a step plus a count
       away; the loop sits at 8-19 % or 81-96 % duty, or does not lock
     - serious
     - the MMD at /8 counts CK in gated windows (one count = one CK period);
       the search ends on the nearer band; the table interpolates in 1/f^2;
       vwin steps one band
     - logic bench (benches/logic.py, row logic_bench): cases nearer, nearer_5, nearer_6,
       cold_0368, cold_058, cold_0789 (failures 0, run of 1b89242); planted patch
       tests/faults/r1_one_sided_search.patch fails logic_bench (signoff's fault
       run and tests/test_logic.py); rows lock_point_low and lock_point_high on the
       model with the logic co-simulated: lock point 45.3-59.8 % at tt,
       42.8-56.2 % at ss, 47.7-52.0 % at ff (run of 1b89242)
   * - R2
     - bandwidth above 1.5 MHz at high Kvco; the Kvco window fitted neither
       the bandwidth rows nor the band plan
     - serious
     - superseded by R14, R16 and R17 (poles, Kvco 95-120 MHz/V, step
       0.7-0.8 %); bandwidth computed from the corner's own poles
     - rows bandwidth_min, bandwidth_max and peaking on the model at each corner's
       own poles and lock points: 1.35-1.46 MHz, 0.135 dB at tt;
       1.33-1.41 MHz, 0.688 dB at ss; 1.36-1.43 MHz,
       0 dB at ff (run of 1b89242); planted patch
       tests/faults/model_lpf_r1_long.patch (the first resistor three times long) fails
       peaking_typical, peaking at tt (2.78 dB at tt, 3.93 dB at ss in the fault run of
       1b89242, whose third corner ran past signoff's 60-minute time-out)
   * - R3
     - the lock flag was a +-3 % frequency comparator; loss of lock never fired
     - serious
     - LOCK after the settle timer when the running div-minus-REF count moves
       <= 1 over two 64-cycle windows and vwin reads inside; loss of lock at
       >= 2 or vwin outside for a window
     - logic bench cases slip and tank_beat; planted patch
       tests/faults/r3_wide_lock_tolerance.patch fails logic_bench; row lock_flag
       on the model: 6.36/5.91/6.83 ppm at tt/ss/ff (run of 1b89242)
   * - R4
     - the modulus hand-off races at the low edge of the lock window
     - serious
     - rank 2 on the retime flop's other phase; rank 1 clock-to-out <= 0.2 ns
       at ss; a window over 7-93 % of T
     - row mod_handoff (bench handoff, benches/modreg.sp): wrong moduli 0 at
       tt, ss and ff (run of 1b89242); planted patch tests/faults/r4_rank2_raw_edge.patch
       fails it; rank 1 clock-to-out 114.8/144.5/88.3 ps at tt/ss/ff and 185.4 ps
       with slow devices at -40 C (benches/rank1.sp, rank 1's output inverter
       removed, doc/failures/mod_reg-rank1-clock-to-out.md; the patch still gives
       1 wrong modulus at tt on that cell)
   * - R5
     - the oscillator fit omitted the tank's loads
     - serious
     - the oscillator bench is the loaded tank (vco, coil, cml_div2, outbuf,
       spine and wire loads), the same subcircuit the loop uses
     - benches/osc.sp, osc_point.sp, loop_band.sp, loop_tank.sp and the whole loop
       (blocks/deslo.spice) instantiate the one subcircuit tank (blocks/tank.spice); rows fosc_low,
       fosc_high, band_overlap and lock_window_cover met at tt, ss and ff (run of 1b89242)
   * - R6
     - model_match compared the model with itself
     - serious
     - replaced by R11
     - tests/test_loop_measure.py::test_planted_kvco_scaled_fails_model_match: the
       fitted Kvco scaled by 0.7 reads 30.4 % against 20 % on the model's own step
       responses at tt (tests/cases/loop_model_step.py)
   * - R7
     - the regulator and bias noise had no budget
     - serious
     - VREG noise <= 35 nV/rtHz 10 kHz-2 MHz; VREF filtered near 5 kHz and
       bypassed in start-up
     - ldo bench (benches/ldo.sp): VREG noise 398.5/63.4/34.9/32.0 nV/rtHz at
       10 kHz/100 kHz/1 MHz/2 MHz at tt (run of 1b89242): unmet below 1 MHz, on
       signoff/pending (budget.ldo_noise); the jitter row it feeds (the noise
       budget, doc/noise_budget.md): the regulator gives 0.25/0.40/0.78 ps of
       the 1.44/2.22/3.17 ps at ss/tt/ff (make budget at ss and ff, the model
       bench at tt, tree of commit f5eb9b7), the oscillator's tail flicker the
       most; jitter unmet at ff on signoff/pending
   * - R8
     - the divider signal reaches the logic faster and narrower than budgeted
     - serious
     - lshift passes 0.5 ns at 4.2 ns spacing at ss; the divider domain is its
       own 4.2 ns clock; the logic bench drives /16 with the narrowest pulse
     - lshift bench: no pulse missed, narrowest output 647.2 ps at ss (run of 1b89242);
       logic bench case div_4p2ns (/16 with the narrowest pulse); the flow's
       divider clock of 4.2 ns (flow/constraint.sdc): the divider domain and its
       crossings keep 0.8-1.7 ns of setup slack after placement at the slow
       corner, while the REF domain's band-table arithmetic misses by about
       2.9 ns and the routed block's figures are not measured in CI (rows
       logic_setup, logic_hold on signoff/pending; doc/failures/flow-setup-rtl-depth.md)
   * - R9
     - ripple and spine-edge budgets could not be met as first written
     - budget
     - ripple budget 2 mV (now 0.5 mV by R16); output edges 90 ps
     - lpf bench: ripple at 150 MHz 0.29/0.215/0.436 mV at tt/ss/ff against
       0.5 mV (run of 1b89242); outbuf edges 88-91 ps against 90 ps, on signoff/pending
       (budget.outbuf_edge)

.. list-table:: Review of the first loop and of the revised plan (R10-R21)
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - R10
     - 20 mV at 5 MHz on VDD gave about 12 ps pp at tt and 38 ps pp at ss
       against 5 ps pp
     - serious
     - each path held at its block: PSRR >= 20 dB to 10 MHz, pushing
       <= 0.25 Kvco, the filter <= 0.37 at 5 MHz, the buffer <= 40 ps/V
     - row supply_ripple on the model: 21.0/22.2/21.6 ps pp at tt/ss/ff against
       5 ps (run of 1b89242), unmet: the regulator's PSRR, the tank's pushing and the
       buffer's supply delay miss their budgets (signoff/pending: supply_ripple,
       budget.ldo_psrr, budget.vco_pushing, budget.outbuf_supply); the filter's
       gain at 5 MHz 0.277/0.204/0.367 is met
   * - R11
     - the all-transistor 1 us step costs two hours a corner
     - serious
     - model_match compares the correction per reference cycle over the ten
       cycles after a 30 degree step; R6's planted case is a pytest case
     - row model_match (loop bench, one transistor run a corner):
       25.1/41.6/33.8 % at tt/ss/ff against 20 % (run of 1b89242); R6's pytest case
       above
   * - R12
     - ten cycles of drift cannot tell an open loop from a closed one
     - serious
     - rows lock_count and model_match in the same transistor run
     - rows lock_count (0/0/0 wrong periods at tt/ss/ff) and model_match in the
       same transistor run as lock (drift 0.869/0.698/5.65 degree) (run of 1b89242)
   * - R13
     - the oscillator had no start-up margin over corners
     - serious
     - start-up loop gain >= 2 in the heaviest band at ss
     - oscillator bench: least start-up loop gain over 16 bands 2.72/2.12/3.28
       at tt/ss/ff (run of 1b89242); doc/failures/vco-heavy-bands-at-ss.md
   * - R14
     - the filter's pole windows were narrower than the kit's RC spread
     - serious
     - windows p1 1.8-2.8 MHz, p2 3.2-5.5 MHz
     - lpf bench: p1 2.14-2.3 MHz at tt, 1.74-1.86 at ss, 2.64-2.86 at ff;
       p2 3.35-5.48 MHz (run of 1b89242); p1 misses its window at ss and ff,
       on signoff/pending (budget.lpf_corners)
   * - R15
     - the regulator's range stopped above the ripple's trough
     - serious
     - regulation and PSRR down to VDD 1.12 V at 12 mA; the 5 MHz transfer
       measured as a transient on the corner's VDD
     - ldo bench at VDD 1.12 V and 12 mA: PSRR at 5 MHz 6.4/4.05/9.54 dB at
       tt/ss/ff against 20 dB (run of 1b89242), unmet (budget.ldo_psrr, budget.ldo_vmin)
   * - R16
     - the modulator's phase wander used up the lock flag's 10 ppm
     - serious
     - lower poles; the model prints the 16-cycle wander beside lock_flag
     - row lock_flag with the 16-cycle wander printed beside it (model.lock_wander_ppm
       3.36/2.64/4.01 ppm rms at tt/ss/ff, run of 1b89242); the filter's lower poles as R14
   * - R17
     - the Kvco floor did not fit the band overlap
     - serious
     - Kvco 95-120 MHz/V at every lock point, step 0.7-0.8 %, overlap
       >= 1.1 %
     - row band_overlap: least overlap 1.37/1.14/1.49 % at tt/ss/ff (run of 1b89242); the step
       0.7-0.8 % and Kvco 95-120 MHz/V are missed (budget.vco_band_step,
       budget.vco_kvco_spread: Kvco at the lock points 93.3-134.4 MHz/V at tt)
   * - R18
     - temperature drift can exceed one band step
     - serious
     - step the way vwin reads until inside (at most three), shift the table,
       check the window at most 0.7 us apart
     - logic bench cases tank_drift, tank_drift_up, tank_jump (two band steps, the
       table shifted); the model's relock after the tank moved 1 % (logic run C)
       within the relock row: 1.89/2.37/1.87 us at tt/ss/ff (run of 1b89242)
   * - R19
     - the 30 degree step can move the divider edge out of its window
     - minor
     - step toward the middle; the bench's band puts the lock point within
       33-67 %
     - loop bench: the band whose lock point lies within 33-67 % and the step toward
       the middle (tests/test_loop_measure.py: test_next_band_moves_toward_the_middle,
       test_step_goes_toward_the_middle); lock points 38.2/41.4/48.5 % at
       tt/ss/ff (run of 1b89242)
   * - R20
     - vwin's tolerance straddled the lock-point rows
     - minor
     - taps at 27 % and 73 %, +-1 % under a fixed-seed mismatch run
     - row vwin_threshold_mismatch: 30 fixed-seed samples at tt, worst
       0.775 % against 1 % (run of 1b89242)
   * - R21
     - the cold-start share was short
     - minor
     - the budget says 13.7 us worst
     - row cold_start on the model: 8.56/9.07/9.07 us at tt/ss/ff (run of 1b89242)

.. list-table:: Second review of the plan (cases found by reading the plan)
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - case
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - 1
     - temperature drift after lock: nothing re-bands when vwin reads outside
       after LOCK, and a later word uses the cold table
     - serious
     - after LOCK, LO or HI outside for a window steps the band and relocks;
       after a word write the window is checked about 1 us later
     - logic bench cases tank_drift and tank_drift_up (the tank ramped 1.5 % over
       15 us after lock: the band steps that the re-band rule needs from the band the
       search picked, and LOCK again; doc/failures/logic-case-start-band.md) and
       word_in_search; the
       model's logic run C moves the tank 1 % after lock (run of 1b89242)
   * - 2
     - round words repeat: at 0.75 the third accumulator repeats every 8
       cycles, a spur near 18.75 MHz
     - serious
     - the first accumulator is loaded with one LSB at reset and at every
       word write
     - row mash_spur: -68.4 dBc against -60 dBc (run of 1b89242); planted patch
       tests/faults/mash_no_dither.patch fails it
   * - 3
     - the band count ignores the divider's starting state (up to 7 counts,
       a band step), and rank 2 may hold an unknown modulus in the first
       window
     - serious
     - during preset CK runs through the MMD with C = 0 so rank 2 loads; S is
       read before each window and subtracted
     - logic bench case states: the divider started in each of its 8 states with
       rank 2 holding each modulus; the search picks the same band each time

.. list-table:: Review of the built design (R22-R26)
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - R22
     - the transistor loop's start leaves slow tank bias nodes off their point:
       at ff the output starts 10.7 MHz fast; lock 5.69 degree, model_match
       27-46 %
     - serious
     - not built yet: taken by the next issue (the transistor loop started in its
       own lock); this issue's filtered tail gate starts in the loop deck at its
       tank run's value (benches/loop_tank.sp, SEARCH low, ptf held at pt plus its
       leakage offset until the snapshot)
     - rows lock and model_match stand on signoff/pending with the run's figures
   * - R23
     - the regulator's pass gate, a PMOS follower from the amplifier's output X,
       puts X at 0.16-0.20 V at 12 mA and VDD 1.12 V, under its output NMOS's
       overdrive: dc PSRR 8.2 dB at ss, VREG 0.962 V at ss and 1.12 V
     - serious
     - the pass gate driven by an NMOS common-source stage (32/0.13 um) from X into a
       PMOS diode (the pass device / 12) with 40 kohm beside it (blocks/ldo.spice;
       doc/supply_noise_changes.md, change 3 and section 3a): X sits at the stage's
       VGS, 0.28-0.68 V; the bench prints X's margin (vds - vdss of the amplifier's
       output devices) at 0 mA, the loop's draw, 6 and 12 mA at the corner's VDD and
       at 1.12 V, and the pass device's margin and gm/gds at 1.12 V; the ripple row
       takes the 5 MHz transfer at the loop's own draw, measured in the same run
     - benches/ldo.sp at tt/ss/ff (working tree after commit 8219f49 with the cell of
       commit e890502; doc/failures/ldo-gate-drive.md): X's least margin
       0.164/0.087/0.193 V (was -0.016/-0.052/0.045); VREG at 12 mA and 1.12 V
       0.988/0.974/1.004 V (was 0.980/0.962/1.001); 5 MHz transfer at the draw
       0.028/0.128/0.017 (was 0.157/0.351/0.102); PSRR >= 20 dB still unmet at ss and
       at 1.12 V (least dc-10 MHz at 1.12 V and 12 mA 14.1/12.1/15.9 dB: at dc the
       bias's VREF carries 0.10-0.12 of VDD at ss; signoff/pending budget.ldo_psrr);
       the model bench prints the draw and both transfers at every corner
       (model_ripple_draw_ma, model_ripple_gain_db, model_ripple_gain_12ma_db)
   * - R24
     - the divider's dynamic state is lost within 87 ns with CK gated at ff and
       125 C
     - serious
     - not built yet: taken by the next issue (a bench of the gated divider path at
       ff and 125 C, keepers or a search that never stops CK with state in it)
     - signoff/pending: review.R24
   * - R25
     - bandwidth_max judged at three words, not at the worst lock point
     - serious
     - not built yet: taken by the next issue (the linear rows over a sweep of at
       least 64 words and each band's lock-window edges)
     - signoff/pending: review.R25
   * - R26
     - the noise budget's reference floor was -150 dBc/Hz, 15 dB kinder than the
       plan's -135
     - minor
     - the floor at the plan's -135 dBc/Hz (model/budget.py REF_FLOOR_DBC), stated
       in the plot's legend and title (benches/plots.py) and in the budget's
       printed note
     - rows jitter and jitter_stretch on the model bench at every corner (signoff
       run of the final .ci/run: README, section Results); the reference's share at tt 0.321 ps of 0.673 (make budget CORNER=tt,
       tree of commit e93fc74); doc/phase_noise_ss.png names its floor

   * - cold start
     - ptf rode VREG up at EN_LDO: the tank ran 2.18/3.81 us after it (tt/ss), past the first search window
     - serious
     - pull pt down while XMT is starved and SEARCH high (XB8, XN6, XH1, XH2)
     - rows osc_start, osc_start_gate, cold_start

.. list-table:: Review of the changes for R23 and R26 (C1-C19): doc/supply_noise_changes.md, read before they were built by a reviewer with no part in them, from the specification, the architecture and that page alone
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - C1
     - the tail filter's corner (about 18 kHz proposed) lies inside the 10 kHz-40
       MHz jitter band, where the type-I loop suppresses the oscillator's noise only
       to first order: most of the tail's flicker jitter would stay
     - budget
     - the corner at 2.2 kHz (3.2 kHz at rhigh's and the MIM's low ends): 1.0 Mohm
       and 73 pF of MIM at ptf (blocks/vco.spice XRG, XCG1-9)
     - make budget CORNER=tt (tree of commit e93fc74): jitter 0.673 ps, of it the
       oscillator's core 0.463 ps (2.13 ps in the first build), free-running L(1 MHz)
       -109.2 dBc/Hz; every corner in the model bench (the README's results)
   * - C2
     - the resistor's thermal noise was not counted
     - minor
     - counted: .noise of the loaded tank at 17 offsets from 10 kHz to 100 MHz
       (benches/phase_noise.py), the resistor in the core's gate-chain part; R C^2
       held when the resistor was halved
     - doc/vco.md, section Tail gate filter: the gate chain's part of L(1 MHz)
       -124.9/-123.4/-123.6 dBc/Hz at tt/ss/ff (2.0 Mohm value); known-answer
       cases in tests/test_phase_noise.py (a one-pole-filtered source)
   * - C3
     - XMT's gate leakage through the resistor sets ptf above pt in lock: the
       lock point drifts after LOCK over the filter's 100 us
     - open
     - the resistor halved (1.0 Mohm): 2.69 mV at ff and 125 C, 2.13 mV at ff
       (-40 C), against 5.3 mV with 2.0 Mohm (11 MHz up and 87-99 mV of VCTRL down
       after lock at ff); a compensating leak was tried and over-corrects three
       times (doc/failures/vco-tail-flicker.md); the decks in lock start ptf at pt
       plus the offset
     - benches/osc_gate.sp gate_leak_mv (working tree after commit 8a93618 with
       the 1.0 Mohm value); the drift after lock at 1.0 Mohm is scaled from the
       2.0 Mohm run, not run again; the behavioural model has no ptf time constant,
       so no model row sees it (signoff/pending: review.C3)
   * - C4
     - the switch's charge and a band step's coupling through XMT's Cgd onto ptf
     - minor
     - measured: SEARCH's fall moves ptf 0.10 mV and the tank 0.47 MHz at ff and
       125 C; a band step 0.14 mV
     - benches/osc_gate.sp at ff and 125 C (gate_after_fall_mv,
       gate_after_step_mv, gate_f_*_mhz), working tree after commit 8a93618 with
       the 1.0 Mohm value
   * - C5
     - other ways to start the regulator with the bypass open; other users of
       SEARCH
     - open
     - EN_LDO rises only once, from reset (rtl/seq.sv; no register powers the
       regulator down); the pin (search_pin) is separate from the search's own
       state, which still picks the band and the count; the pin is high in
       S_RESET, S_BIAS, S_LDO and wherever the search is
     - logic bench (benches/logic.py): SEARCH high whenever EN_LDO is low and on
       the edge where EN_LDO rises, checked in every case (tests/tb_deslo_ctrl.sv);
       0 failures (python3 benches/logic.py, tree of commit 0733f78), row logic_bench
   * - C6
     - a VREF port on vco that the proposal did not explain
     - minor
     - VREF has been a vco port since an earlier round (the varactor tap th and
       the reference current's follower), not part of this change; the
       architecture's vco row lists neither VREF nor SEARCH
     - signoff/pending: arch.vco_ports (the architecture is not the project's to
       edit)
   * - C7
     - (a) the MIM's bottom plate; (b) every vco bench in the right SEARCH state
       from ptf's own point; (c) the model has no ptf time constant
     - minor
     - (a) bottom plates on VREG; (b) the lock-state decks (isf, osc_snap,
       osc_fm, osc_point, loop_tank) run SEARCH low with ptf held at pt plus its
       offset, the search-state decks (osc, loop_band) SEARCH high; (c) not built:
       the model's oscillator is static in its bias (with C3)
     - the decks print *_ptf_leak_mv and *_ptf_start_mv (doc/vco.md); (c) on
       signoff/pending with C3
   * - C8
     - the buffer's front on VREG passes VREG's 5 MHz ripple at 300-500 ps/V:
       over its 1.6 ps share at the regulator's 20 dB
     - serious
     - confirmed and worse: the front on VREG moves 472-622 ps per volt of VREG and
       gives no clock at ss with VREG at 0.97 V (this kit's inverters run out of
       gain below about 1.04 V at ss and 125 C); change 2 not adopted, the buffer
       stays on VDD; a fourth round (a starved chain, CML fronts) gave no clock at
       tt as built
     - doc/failures/outbuf-supply-sensitivity.md, third and fourth rounds (scratch
       runs, figures there); row supply_ripple and budget.outbuf_supply stand on
       signoff/pending
   * - C9-C14
     - the front on VREG: 150 MHz content on VREG into the output's delay, a load
       at the carrier on the oscillator's rail, the driver's duty and level shift,
       the static state without a tank signal, the front's speed at 0.97 V, the
       regulator's rows at the new draw
     - open
     - do not apply: change 2 was not built (C8); C12 and C13 were measured on the
       third round's candidates (no clock at ss and 0.97 V; 0.40-0.83 mA from VDD
       and 0.91-1.68 mA from VREG with the tank stopped at ff and 1.26 V)
     - doc/failures/outbuf-supply-sensitivity.md
   * - C15
     - the gate node's pole against the loop's unity gain at heavy load, and the
       stage's current against the quiescent budget
     - serious
     - the diode at the pass / 12; the bench's loop gain from two current injections
       (into FB inside the cell and into VREG; the old series source also moved the
       amplifier's common mode and read 52.9 degree where the true margin was 46.0);
       phase margin read at eight points
     - benches/ldo.sp (as R23): least phase margin 52.6/54.6/52.0 degree at tt/ss/ff
       (was 46.0/40.4/29.1 by the corrected method); quiescent at no load
       0.164/0.138/0.195 mA; the ground current grows with the load (0.71 mA at the
       draw, 1.4-1.5 mA at 12 mA: C26)
   * - C16
     - X becomes a second pole; GATE feeds ripple back into X through the stage's Cgd
     - open
     - X's and GATE's ripple printed by the bench's 5 MHz transient
     - benches/ldo.sp (as R23)
   * - C17
     - enable and start: a floating X turns the pass on; the start's inrush; no
       current limit
     - open
     - with EN low the stage's source is open and the gate held at VDD, the lag node
       preset from a replica; no current limit built
     - benches/ldo.sp: start_idd_peak_ma 28-33 mA (signoff/pending: review.C17)
   * - C18
     - the small diode's and the stage's flicker noise
     - minor
     - both are not among the regulator's largest noise sources
     - benches/ldo.sp noise at 6 mA: 397/49/25/23 nV/rtHz at 10 kHz/100 kHz/1 MHz/2 MHz
       at tt (was 398/63/35/32); the row (<= 35 nV/rtHz) stays unmet at 10 kHz
       (budget.ldo_noise)
   * - C19
     - the pass device in triode at 1.12 V; X's margin at no load at ff and 125 C
     - open
     - the pass device's margin and gm/gds printed at 1.12 V
     - benches/ldo.sp (pass_margin_vmin_*, pass_gm_gds_vmin_*); at ff, 125 C and
       1.14 V (a crossing outside CI) X's margin at no load is -0.092 V: the fast
       pass leaks 17.5 uA with its gate at VDD (signoff/pending: budget.ldo_crossings)

.. list-table:: Second review of the regulator's gate drive as built (C20-C29): doc/supply_noise_changes.md, sections 3 and 3a, and blocks/ldo.spice, read after it was built by a reviewer with no part in it
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - C20
     - the supply feed-forward (MNF) is dc-coupled at X: below the lag zero it passes
       VDD to VREG at about -24 dB (estimate), which sets the PSRR floor and passes
       VDD's noise from 10 kHz to 0.5 MHz
     - open
     - not changed in this issue; to weigh: inject at GATE, or high-pass MNF's drive;
       an ac PSRR sweep with MNF as built and removed
     - not run; signoff/pending review.C20-C29
   * - C21
     - VREG's ratio 0.884 is centred on the feed-forward's offset, which moves with
       corner, temperature and VDD; with VREF's spread VREG could reach 0.953-0.963 V at
       12 mA (estimate)
     - open
     - not changed; the bench's dc points read VREG 0.974-1.015 V over loads and
       supplies at tt/ss/ff; temperature crossings and VREF's own spread not swept
     - benches/ldo.sp (as R23); the sweep not run
   * - C22
     - the feed-forward's 5 MHz cancellation is tuned at one point: under-cancels at ss,
       125 C and 1.12 V, may over-cancel at ff and 1.26 V
     - open
     - the ripple row takes the built cell's transfer at the draw at each corner (0.128
       at ss, where it is worst); a run with MNF removed not made
     - model bench's supply_ripple at every corner
   * - C23
     - the phase margin at no load may be at or under 45 degree (estimate from the
       comments: the lag zero moves with C_Z's depletion, R_Z's corner and temperature)
     - serious
     - measured: the least phase margin over eight points, no load among them, is
       52.6/54.6/52.0 degree at tt/ss/ff, 62 degree at ff, 125 C and 1.14 V, 52.4 at ss
       with bcs R, C, hbt, 49.4 at ff with wcs; not swept over -40/27/125 C at every
       corner
     - benches/ldo.sp pm_deg (as R23; crossings by the same deck with --temp, --vdd,
       --res, --cap, --hbt)
   * - C24
     - G_m R_Z does not hold over temperature and process as the comment says
       (rsil against rppd)
     - open
     - not changed; to weigh: R_Z as rppd matched to RS
     - not run
   * - C25
     - the MIM across the divider's top resistor over-compensates
     - minor
     - kept (it does no harm, by the reviewer's reading)
     - not run
   * - C26
     - the ground current grows with the load at about twice the intended ratio
       (0.71 mA at the draw, 1.4-1.5 mA at 12 mA): the power table's 0.2 mA for the
       regulator is exceeded in operation, and several comments no longer match
     - open
     - not changed; the quiescent row is read at no load (0.138-0.195 mA); to weigh:
       the diode at the pass / 24
     - benches/ldo.sp iground_*_ma; signoff/pending budget.ldo_ground
   * - C27
     - EN-low preset and start: the preset does not set the start's peak; the off state
       draws 0.22-0.24 mA; the feed-forward's node floats while EN is low
     - open
     - not changed
     - benches/ldo.sp start_idd_peak_ma, en_low_idd_ma, start_overshoot_mv (as R23)
   * - C28
     - MNF in triode at light load halves the amplifier's dc gain there
     - minor
     - not changed
     - not run
   * - C29
     - two headroom comments wrong at 1.12 V (MB0, XMA1)
     - minor
     - not changed
     - not run
