# loop bench: the model's settle failed at ss and ff after the tail filter and the regulator

Seen: in the .ci/run of commit c6eccb5 on a clean clone, the loop bench (benches/deslo.py loop,
FCW 0.58) stopped in its behavioural settle at ss ("the divider's moduli follow no stretch of the
modulator's sequence") and at ff ("the modulator stands at 63 edges, not 64"), so no transistor
run was made there; tt ran (lock 1.3 degree, no wrong modulus).

Cause: at ss the bench's band search stopped on band 7 with its lock point at 66.6 % of VREG
(settled point 61.6 %): the move the slope gives rounded to none inside 33-67 %, so the
neighbour toward the middle was never tried. The settle starts 30 degree late (8.3 % of T) on
top of the modulator's +-17.6 %, and there its first divider period read 13 CK cycles where the
sequence gave 9, every later period matching with the co-simulated modulator 6 edges ahead
(doc/failures/model-cosim-modulator-ahead.md); with that period left out of the alignment the
run went on and lost lock ("a REF edge met no DIV edge within its period"). At ff the settle's
repeat after the modulator's lag stood one edge short: the co-simulation's lag, whose cause was
never found, at the count of 64 edges that the settle alone did not vary.

Fix: (1) the band search also tries the neighbour toward the middle when the lock point lies
more than 10 % of VREG from 50 % and the slope's move rounds to none, and keeps the nearer
(benches/deslo.py lock_band; its docstring already promised the band nearest the middle);
(2) the settle tries 64, 48 and 32 modulator edges in turn, as the restart tries 8, 5, 4 and 3,
taking the first at which the co-simulated modulator stands at its count; (3) the alignment
(model/run.py modulator_lag) leaves the first divider period out: the run's start places that
edge. Runs after the fix: in the README's results (the loop bench at ss and ff, python3
benches/deslo.py loop --corner C, tree of the commit that carries this note).
