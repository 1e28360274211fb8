# loop bench at ff: the transistor run started off lock

Seen: `python3 benches/deslo.py loop --corner ff --fcw 0.58` (blocks as
committed at 87cf8ea, bench at 8cd4b26), 27 min 15 s: the transistor cycles
drift steadily, about -0.77 degree a cycle (lock_drift_deg 7.72 against 5),
and the corrections after the step read +6.0 to +8.1 MHz where the model's
read -0.03 to +3.5 MHz (step_error_pct 170); wrong_count 0, power 9.87 mW.
The tank alone at the model's lock VCTRL ran 3.4852 GHz for 3.474 GHz.

Cause: the band's curve came from the one-band grid (benches/loop_band.sp),
which at ff read the lock point at 16.9 % of VREG where the point run there
found the tank 0.34 % off; the curve, scaled by that one point, still missed
the point run at the new lock point (35.1 %) by 0.23 %. So the model locked
at a VCTRL where the transistor tank runs 0.2-0.3 % fast, and the transistor
loop spent its cycles pulling in: no lock at the start, and no comparison of
the step.

Fix: the curve is corrected point by point at the lock point until a point
run agrees within 0.01 % (at most four runs; committed after the ff run, not
yet run at ff). Still to look at: why the one-band grid reads 0.34 % off at
ff (its 2.5 ns holds against the varactors' gate bias at -40 C).
