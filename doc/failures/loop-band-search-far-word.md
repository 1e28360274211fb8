# loop bench: a word it had not run at sent the band search nine bands off

**Seen.** `benches/deslo.py loop --corner ss --fcw 0.45` (tree of commit 1b89242), a word no
bench had run at: the lock band's search read band 9's lock point for 3.435 GHz at -56.4 %
of VREG, moved to band 0 (282.3 %), then band 15 (-79.1 %), and stopped in the curve fit's
root search ("f(a) and f(b) must have different signs") with no message of its own.

**Cause.** The lock point of a band comes from the cubic fitted over its grid (15-85 % of
VREG); far outside the grid the cubic's root is not the band's, and neither is its slope
there, which set the move (band 9 at ss reaches 3.435 GHz only above VREG: band 8 locks it
at 64.7 %). The search then picked the band nearest 50 % among three wrong ones.

**Fix.** A lock point outside 10-90 % moves the search by the bands between the band's own
frequency at 50 % and the target, at 0.85 % a band; inside, the slope's move stands as
before. When no band tried locks within 10-90 %, the bench stops and lists the bands it
tried. Tests: tests/test_loop_measure.py (moves far outside, both sides; no band near the
middle). Rerun at ss, 0.45: band 9 -> band 8, lock point 52.9 % after the point run's
correction; the run went through: lock drift 0.32 degree, no wrong count, model_match
42.9 % (unmet, as at 0.58), power 6.50 mW.
