# hand-off bench: the divider edge missed 7 % and 93 % of T at ss and ff

Seen: signoff's bench handoff in make test (benches/modreg.sp through
benches/deslo.py bench modreg) counted 0 wrong moduli at all three
corners, but its printed placement was 7.06 %/93.01 % at tt, 8.68 %/94.62 %
at ss and 5.64 %/91.59 % at ff: at ss the edge never came as early as 7 %,
at ff never as late as 93 %, so those ends of design review R4's window
were not tried.

Cause: the two CK delays that place the edge were calibrated at tt and used
unchanged at every corner; the divider path's delay moves with the corner.

Fix: each corner's delays, from the deck's own rule (tdck += (target -
printed phase) x T) applied to the make-test run, are passed by
benches/deslo.py (CORNER_PARAMS). Runs `python3 benches/deslo.py bench
modreg --corner ss` and `--corner ff`: 7.00 %/93.00 % and 7.00 %/92.99 %,
0 wrong moduli.
