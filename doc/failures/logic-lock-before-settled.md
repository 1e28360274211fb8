# logic: LOCK rose before the output settled to 10 ppm

Seen: `python3 benches/logic.py` with the first sequencer (LOCK after two good 64-cycle windows
that began 0.64 us after a word write, 0.21 us after a band step): LOCK rose 1.76 us after a
word write at 12.7 ppm (0.368 -> 0.789) and 38.1 ppm (0.789 -> 0.368); 1.07 us after the
second of two band steps at 72.9-92.1 ppm (cases tank_drift and tank_jump). After the cold
start, 2.35 us after the loop closed, it was within 3 ppm.

Cause: the loop's own pace. At the bench's figures (Kvco 116 MHz/V, VREG 1.0 V, N about 23,
poles 2 and 4 MHz) the crossover is about 0.8 MHz with about 57 degrees of margin, and from a
0.5-1 % step the 16-cycle mean takes about 1.9 us to come within 10 ppm. The detector's count
can't see that: one count in 128 REF cycles is 0.78 %.

Fix: a settle timer of 2.5 us (375 REF cycles), restarted at every band set, band step, word
write and override write, gates LOCK; vwin's checks keep their own pace (first window ends
about 1.1 us after a band is set, then every 0.43 us, 0.64 us after a step). With it (same
command, with the band table as committed later): cold start 9.28 us to LOCK at -1.4 to
+1.5 ppm; relock 2.85 us at +0.1 and +2.0 ppm; after two band steps -1.4 and +3.1 ppm. The
relock stretch goal of 2 us is out of reach for this reason alone.
