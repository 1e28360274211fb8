# pfd: NAND SR latch slower than the edge pulses that flip it

Seen: a scratch transient of blocks/pfd.spice at tt (REF and DIV ideal,
150 MHz, 30 % phase error, lpf as the load). With a NAND SR latch (1 um
devices) set and reset by active-low edge pulses, the latch took 149 ps from
the set pulse's edge to its second node (QB) falling, while the pulses were
139 ps wide: the latch flipped only because it was nearly there when the
pulse ended, with no margin for ss. The first cut (delay chain at l=0.35 um)
had 340 ps pulses instead, wider than 5 % of T (333 ps), so set and reset
pulses would have overlapped at the ends of the 5-95 % range.

Cause: each NAND of the latch is ~60-75 ps at 1.0 V in this process (a
fan-out-1 inverter is ~42 ps), and a NAND latch needs two gate delays, in
series, before its feedback holds the new state. Widening the pulses to 2x
that (300 ps) would leave almost nothing of the 333 ps window at 5 % and 95 %
once ss slows everything by ~1.6x.

Fix: a latch flipped from both sides at once: the set pulse pulls QB down
(S, nmos 1.5 um) while its complement pulls Q up (SB, pmos 2 um), and the
reset pulse does the reverse; a weak cross-coupled inverter pair (0.3/0.5 um)
keeps the state. It holds its new state 74-82 ps after the pulse's edge, and
the pulses (three inverters at l=0.18 um) are 157 ps: 2x margin, and under
half of the 333 ps window. At tt the detector now works from 3 % to 97 % of T
(it fails at 2 % and 98 %, where the pulses overlap); benches/pfd.sp shows no
missed or double pulse over 5-95 %.
