# loop bench at ss: the band search stopped on a band locking at 78 %

**Seen.** `benches/deslo.py loop --corner ss --fcw 0.58` (tree at e48b9be, 8 min 39 s) stopped
before any model or transistor run: `band 7 locks at 78.2 % of VREG, outside 33-67 %`. The one-band
grid had read band 7's lock point at 87.6 % of VREG; the point runs moved it to 78.2 %
(Kvco there 57 MHz/V).

**Cause.** The search moves by (50 % - duty) over one band's reach, the band step over the slope
at the lock point. Near the top of VREG the curve flattens, so the slope there overstated a
band's reach (about 75 % of VREG) and the move rounded to none: band 7 was the only band tried.

**Fix.** When the move rounds to none and the lock point lies outside 33-67 %, the search tries
one band toward the middle (deslo.next_band, with tests).
