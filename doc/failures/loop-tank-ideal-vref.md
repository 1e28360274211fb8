# loop and model benches: the tank read at 0.9 V of VREF, not the bias's

**Seen.** `signoff run signoff/deslo.toml` on a clean clone of 11091b8 (2026-12-21):
model_match 14.7 % at tt, 105 % at ss and 147 % at ff against 20 %. The transistor runs'
output frequency per reference cycle, less 3.474 GHz, in MHz:

    ss  -0.77 0.20 0.50 1.03 1.49 1.79 2.16 2.48 2.57 3.05 | 2.89 3.25 ... 6.25
    ff   9.03 7.15 4.71 2.71 0.92 -0.70 -1.90 -2.86 -3.83 -4.11 | -5.05 -5.00 ... -2.19

while VCTRL's mean per cycle moved 4 mV at ss and 2 mV at ff over the ten lock cycles (0.5 and
0.3 MHz through Kvco): the tank moved by itself, not the loop.

**Cause.** The decks that read the tank for the loop bench (loop_band.sp, osc_point.sp,
loop_tank.sp) and for the model bench (osc.sp, osc_point.sp) hold VREF at their own 0.9 V; in
the whole loop VREF is the bias cell's, 0.9019 V at tt, 0.8892 V at ss and 0.9151 V at ff
(benches/loop_supply.sp at 3.5 mA). VREF sets the varactors' gate bias (the tap th), and the
tank is steep in it: osc_point.sp at ff, band 7, VCTRL 0.4303 V, VREG 1.0171 V, read from
100 ns, gave 3.47398 GHz at 0.9 V and 3.46577 GHz at 0.915058 V (-0.24 %, about -550 MHz/V);
the bias's 20 uA references at their ff values (23.6 and 25.4 uA) moved it 60 kHz. So the
lock point was set on a tank 8 MHz faster than the loop's at ff (4-6 MHz slower at ss), and
the start's snapshot of the tank's bias nodes relaxed towards the loop's VREF during the run.

**Fix.** The loop bench takes VREF and the bias's two reference currents from the supply's
operating point (`supply_vref_v`, `supply_iq1_ua`, `supply_iq2_ua`) and passes them to every
tank run; the model bench runs the bias bench right after the regulator and passes its
`vref_v` to the oscillator grid and the point run (one point run read from 100 ns, its own
pushing figure, where there were three read from 15 ns). Tests: tests/test_loop_measure.py
(the tank runs take the supply's VREF and currents; a supply run without them stops the
bench) and tests/test_model.py (the bias runs before the oscillator's decks, which take its
VREF).

**Result.** `benches/deslo.py loop --corner C --fcw 0.58`, the three corners side by side
with signoff's run beside them (tree of commit 5fef101, then with the reference currents):

| corner | model_match % | lock drift, degree | wrong counts | power mW |
|---|---|---|---|---|
| tt | 27.8, then 25.1 | 0.93, then 0.87 | 0 | 8.30 |
| ss | 43.3, then 41.6 | 0.79, then 0.70 | 0 | 6.48 |
| ff | 33.1, then 33.8 | 5.56, then 5.65 | 0 | 10.15 |

The ss and ff steps now follow the model's shape, with an offset: the transistor run is still
not in the model's lock. At tt and ss its output frequency is 0.5 MHz above the target in the
first cycle and VCTRL climbs about 0.5 mV a cycle through the lock cycles (the filter moving to
another balance than the model's: the detector's or the divider's timing in the loop is not
the model's), so the corrections after the step carry 1.1-1.4 MHz more than the model's. At ff
the output starts 10.7 MHz fast and falls to 1.7 MHz over the ten lock cycles with VCTRL steady
within 3 mV: a start transient of the tank in the whole loop that the tank run alone (3.47423
GHz at its snapshot) does not show; the drift it leaves, 5.65 degree, misses the lock row. The
run of 11091b8 had the same start (9.0 MHz fast in the first cycle), which there fell through
the -8 MHz of the VREF offset, so its drift stayed at 2.03 degree. The bias currents moved the
tank 60 kHz in a point run and do not explain the transient; which node carries it was not
found (the bench saves only the vectors it measures).

**Left.** The tank's sensitivity to VREF (about 550 MHz/V at ff) makes VREF's noise and
ripple a path of their own to the output; the bias's VREF filter is the only guard. It is
not in the supply-ripple figure (model.ripple_jitter_pp_ps), which holds VREG's path and
the output buffer's.
