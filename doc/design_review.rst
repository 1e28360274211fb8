deslo design review table
=========================

Every finding of the two design reviews (the review of the plan, R1-R9; the
review of the first loop and of the revised plan, R10-R21) and every case of
the second review of the plan, with its failing case, its severity, the fix
or the reason for none, and the test or run that shows it. A result names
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
       15 us after lock: two band steps and LOCK again) and word_in_search; the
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
