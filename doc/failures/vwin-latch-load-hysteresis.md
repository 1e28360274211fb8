# vwin: StrongARM loaded by its SR latch favours the state the latch holds

Seen: benches/vwin.sp at tt, after the preamps: HI hysteresis 4.1 mV, LO
10.7 mV (LO fell at 0.2554 V going up, rose at 0.2447 V going down). A
scratch run at a fixed VCTRL of 0.2535 V (inside that band) with the latch
started in each state kept each state, although the preamp's differential
output at the decision was the same in both runs (-16.6 mV, 3.5 mV at the
input): the memory was not in the preamp.

Cause: the StrongARM's outputs drove the SR latch's gates directly. The gate
of a latch input whose gate output is about to switch sees a Miller load;
the other does not. So the side that would flip the latch regenerates more
slowly, and the comparator favours the held state by a few mV at its input.

Fix: equal inverters (0.5/1 um) on both StrongARM outputs, and the latch
after them (NOR latch on the HI side, NAND latch on the LO side, to keep the
polarities): the StrongARM's load no longer depends on the latch's state.
benches/vwin.sp at tt: hyst_mv 0.58 (LO trips 0.25028 / 0.24973 V, HI
0.75026 / 0.74969 V: within the bench ramp's 0.6 mV step), thresholds
25.00 % and 75.00 % of VREG.
