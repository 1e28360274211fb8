# model: the logic's outputs swallowed by its own output delay

**Seen.** With the register writes arriving, the preset band (register 1) still never showed
on B[3:0], and the divider's period came out 13 % long (build/run/model/dev2, tt); the same
shared library driven by a small deck with writes 1 ns apart took them.

**Cause.** d_cosim posts every output `delay` after each evaluation. The modulator's extra
clocks before the first REF edge come 4 ps apart; at a delay of 100 ps each new evaluation
re-posted the outputs before the earlier change was issued, and the change was lost.

**Fix.** d_cosim's delay is 1 ps. The divider's count (thr) then moves through its own
d_buffers of 200 ps, so the detector's flop is reset (1 ps) and UP is low before the
threshold steps and the retimed edge's comparator falls; with both at 1 ps, UP would pulse
for the length of the threshold's 10 ps ramp each cycle.
