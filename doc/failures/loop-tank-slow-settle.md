# loop bench: the tank still settling through the transistor run

**Seen.** `benches/deslo.py loop --corner tt --fcw 0.58` (tree at e4f1f36 with the tank decks'
VREF, 25 min 54 s): lock_drift_deg 2.05, wrong_count 0, step_error_pct 108, power 8.37 mW.
The output frequency, per reference cycle from REF edge 1, less 3.474 GHz, in MHz: 0.49 0.15
0.53 1.10 1.57 1.93 2.76 2.92 3.55 3.82 4.04 (lock cycles), then 4.41 ... 8.40 after the step,
where the model reads 0.11 ... 4.32. The step's own rise (+4.0 MHz over its ten cycles) is
the model's (+4.2 MHz); the transistor run adds a ramp of about 0.35 MHz a cycle that begins
before the step.

**Seen at ff** (same bench, tree at 1784a5e, 28 min 5 s): lock_drift_deg 2.46 (the drift
ran to -2.46 by cycle 6 and came back to -1.72), wrong_count 0, step_error_pct 112, power
10.13 mW; corrections after the step -2.88 ... -0.51 MHz on transistors against 0.19 ... 5.08
on the model.

**Cause.** The loaded tank alone (loop_tank.sp run to 300 ns, band 7, VCTRL 0.408 V, VREG
0.999 V, VREF 0.9 V, tt; build/run/loopmodel/tanksettle) does not settle within the bench's
windows: 20 ns means of its frequency read 3.4725 GHz at 10-30 ns, 3.4784 at 130-150 ns and
3.4773 at 290-310 ns. The start takes the tank's nodes at 16 ns and the point runs that set
the lock point measure at 15-58 ns, so the transistor run starts mid-settle and its tank keeps
moving by 0.1 % over the run. Which node is slow was not looked for in this round (the off
bits' plates, held near VREG by long weak pull-ups, are one candidate, not checked).

The oscillator's own note on the grid's overlap at ss (tank: the grid read the overlap from
band 7 to band 8 low at ss) finds the same settling and its node: the varactor tap th, VREF
through 50 kohm into about 2 pF, with vbp and the pmos gates' bias behind it; 100 ns after
start the tank reads within 0.02-0.03 % of its value at 400 ns.

**Fix.** The start's tank snapshot is taken at 110 ns instead of 16 ns (tloop.TANK_SNAP) and
the point runs that correct the curve at the lock point read the tank from 100 ns on
(osc_point's tset; deslo.OSC_SETTLE); the slow tail after 100 ns (0.03 %) is left. The tt and
ff runs above are from before this change.
