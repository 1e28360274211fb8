# vco: a binary bank cannot hold every step within 0.7-0.8 %

Seen: `python3 benches/deslo.py deck benches/osc.sp --corner tt --set vreg=1.0`
prints band_step_min_pct 0.63 and band_step_max_pct 0.78 (ss 0.66/0.89, ff
0.52/0.81; the largest and smallest of these come from the step between the
two tanks of the bench, see tank-osc-bench-schedule).

Cause. The step from band B to B+1 is about 50 dC/C of the tank at band B.
In a binary bank every odd step is the same dC (bit 0), taken at C(0) for
band 0 -> 1 and at C(14) for band 14 -> 15, so the largest and the smallest
step differ by C(14)/C(0). Fifteen steps of 0.7-0.8 % make the tank's C
change by 23-27 % over the bank, so the steps must span a ratio of at least
1.22, while 0.8/0.7 is 1.14. No choice of the four bit weights changes this:
eight of the fifteen steps are bit 0's.

Attempts: bit 0 set for 0.78 % at band 0 (tt), bits 1-3 trimmed to the
measured steps (lengths 3.84, 7.75, 15.56, 30.85 um at 6 um width). Best: tt
0.63-0.78 %.

Status: unmet as written; the architecture's window would need a non-binary
bank (e.g. a bit 0 that shrinks as the code grows) or a 1.2x wider window
(0.65-0.8 %). The upper limit, which guards the overlap, is held at tt (0.78 %); ff reads
0.81 % at band 0.

Second round, by reasoning only (no bank was simulated). Unequal bit weights
do not change the bound: the eight odd steps are all bit 0 switching, with
the same dC, at tank capacitances from C(0) to C(14), so they alone span
C(14)/C(0), at least 1.22. A dummy-compensated MSB (a dummy that evens out
the 7 -> 8 step) moves only that one step. What would change it is a bit 0
whose dC grows with the code: e.g. a second bit-0 capacitor of about 15 % of
bit 0 in series with two switches gated by B0 and B3, so that bit 0 is 1.15x
larger in the upper half of the codes. With C(6), C(8), C(14) about 1.10,
1.13, 1.25 C(0), the odd steps then span 1/C(6) to 1.15/C(8) and 1.15/C(14)
to 1/C(0), a ratio of about 1.12, just inside 0.8/0.7 = 1.14, with no margin
left for the other bits' trim. Not built: it needs the steps re-trimmed at
every corner and the series switches' loss checked at ss.
