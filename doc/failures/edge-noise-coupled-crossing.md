# edge noise: the /2's ac-coupled nodes took the previous half cycle

Seen: benches/edge_noise.py at tt (VREG 1.0 V), first complete run: the /2's
CKB edge read 214 fs rms white and 2.1e-27 s^2 flicker. Its stage table gave
x1.bi a delay of 285 ps after the slave latch's crossing, and the clock gates
(gp - gn) 143 ps after the tank's: half a CK period and half a tank period.
76 % of the flicker came from one hold-pair device of the slave latch.

Cause: the bench finds each stage's input crossing backwards from the edge, as
the input's last crossing before the stage's own. bi follows s through a
122 fF capacitor and gp follows the tank through another, and each crosses its
mid-level a few ps before its source does, so the search took the source's
previous crossing. The slave latch's window, one stage delay before its
crossing, also began where the latch was still regenerating (g about
0.014 mS against 0.25 mS in track), and the held-state start, S C / (4 g) for
white noise and a C / g for flicker, blew up with the small g.

Fix: a node fed through a capacitor may cross up to 20 ps before its source
(COUPLED_LEAD), its window then 10 ps at least; the slave latch, whose node
keeps its noise for about C / g = 0.3 ns, is followed over a whole CK period
before its crossing with 13 instants, so the start no longer matters. The
CKB edge then read 180 fs white and 1.6e-28 s^2 flicker at tt. With 13
instants a stage (25 for the latch) instead of 7, the four edges moved by
1-2 % white and 4-7 % flicker (tt, VREG 1.0 V).
