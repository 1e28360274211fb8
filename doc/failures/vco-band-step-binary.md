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
