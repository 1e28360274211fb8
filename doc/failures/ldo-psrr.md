# ldo: supply rejection 15 dB, budget 20 dB to 10 MHz

Seen: benches/ldo.sp at tt, 6 mA: least rejection 13-15 dB between 1 kHz and
10 MHz in every version of the cell.

Cause: with 0.2 V across it at 6 mA, the 2000/0.13 um pass device has an output
conductance of 8 mS (4-6 mS with 0.3-0.5 um gates, at several times the gate
capacitance). The gate follows VDD (lag cap and follower bias on VDD), so ripple
enters through that conductance; against it stand 400 pF (16 mS at 10 MHz) and
the loop's transconductance (unity gain 25 MHz at 6 mA). 20 dB needs about
10x the pass conductance at every frequency up to 10 MHz.

Fix: not yet. Options: more output capacitance (a MOS decap on VREG would give
about 9x the MIM density; the brief asks for MIM), a faster loop (needs a gate
pole well above 50 MHz: more follower current), or supply-ripple feed-forward to
the gate.
