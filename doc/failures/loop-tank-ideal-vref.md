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

**Fix.** The loop bench takes VREF from the supply's operating point
(`supply_vref_v`) and passes it to every tank run; the model bench runs the bias bench
right after the regulator and passes its `vref_v` to the oscillator grid and the point run
(one point run read from 100 ns, its own pushing figure, where there were three read from
15 ns). Tests: tests/test_loop_measure.py (the tank runs take the supply's VREF; a supply
run with no VREF stops the bench) and tests/test_model.py (the bias runs before the
oscillator's decks, which take its VREF).

**Left.** The tank's sensitivity to VREF (about 550 MHz/V at ff) makes VREF's noise and
ripple a path of their own to the output; the bias's VREF filter is the only guard. It is
not in the supply-ripple figure (model.ripple_jitter_pp_ps), which holds VREG's path and
the output buffer's.
