# logic: no band step while a beat stays inside the window

**Seen.** Model at tt (run tt5, the relock to 0.789 on band 6): the loop beat 2.2-2.9 % low for
6 us, VCTRL swung over 28-61 % of VREG, and the sequencer took no step. In
tests/tb_deslo_ctrl.sv (`python3 benches/logic.py`, the tt curves of that run), the table
filled at 43000 and the tank then 2-2.5 % fast (case tank_beat, 2.5 %): the table's band 4 beat
with VCTRL inside the window and no step came in 20 us; 3 % slow, the first step came 18 us
after the write.

**Cause.** Out of lock the step's sense came from the count's drift only while vwin did not read
inside for the whole window. A beat above the loop's bandwidth (3-4 MHz here against 1.2 MHz)
is filtered to a swing that stays between the taps, so vwin read inside and the drift was never
used: the sequencer waited for a lock that could not come.

**Fix.** Out of lock the drift (two or more counts since the windows began) steps the band
whatever vwin reads; LO or HI for a whole window still step as before. tank_beat then steps
4 -> 5 -> 6 -> 7 and locks 6.06 us after the write at +1.67 ppm (lock point 29.1 %). In a copy
of the bench with the jump as a knob, jumps of -2 %, -3 % and +2 % lock 4.98-6.06 us after the
write; +3 % needs a fourth step and ends in calibration failed, why 3. The divider-slip case (one pulse dropped a window), which no band can mend, now steps
5 -> 4 -> 5 -> 4 and stops with calibration failed, why 3 (it took no step before, and said
nothing); LOCK still never rises. Every other case is unchanged (same bands, same lock times).
