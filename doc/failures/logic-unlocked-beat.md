# logic: no band step when the band cannot reach the word

Seen: case tank_jump of tests/tb_deslo_ctrl.sv (`python3 benches/logic.py`): the table filled at
word 43000 (band 7, lock point 57 %), the tank then 1.5 % slower and the word written again.
The table's band 7 reaches only 3.482 GHz at full VCTRL against 3.497 GHz: no band step was
ever taken and LOCK never rose in 20 us.

Cause: out of lock the Up-only detector beats. Its duty runs 0 to 100 % at the beat (about
0.6 MHz here) and averages near 50 %, the filter passes much of the beat, and VCTRL swings
across both taps. vwin then reads LO part of a window and HI another part, never one of them
for a whole window, which is all the sequencer stepped on.

Fix: out of lock (detector flag low) and with vwin not inside for the whole window, the drift
of the running divider-minus-reference count since the windows began gives the step's sense:
two or more counts lost means the band is too slow (next code down), two or more gained means
too fast (next code up). With it the case steps 7 -> 6 -> 5 and locks 7.14 us after the write
at +3.1 ppm, lock point 51 % (the drift of 0.4 % takes about 3.4 us to show two counts). A steady VCTRL inside the window never steps on the count alone,
so the slip case (a divider dropping one pulse a window) still never raises LOCK and takes no
step.

Later: a beat above the loop's bandwidth keeps VCTRL inside the window, and the step on the
count alone is now taken there too (note: logic, no band step while a beat stays inside the
window); the slip case then steps and ends in calibration failed, why 3, LOCK still low.
