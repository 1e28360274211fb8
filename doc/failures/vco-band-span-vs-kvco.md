# vco: the span of the low bands cannot reach step + 1.2 % while Kvco <= 120

**Seen** (benches/osc.sp, tt): the span over 15-85 % minus the step to the
next band is 1.24-1.35 % for bands 0-7 but 1.09-1.18 % for bands 8-14. The
least overlap is 1.065 %, which meets the locked 1.0 % but not the
architecture's step + 1.2 %. At the same time Kvco at the lock bands (5-10)
is 88.7-119.6 MHz/V, already at the 120 limit (band 5 at 50 %).

**Cause.** Kvco = 2 pi^2 L f^3 dC/dV. The budget 85-120 MHz/V at
3.41-3.54 GHz therefore bounds the varactor's slope to 109-137 fF/V per
side, before the VREG +-3 % is included. The binary bank's steps must stay
within 0.75-1.0 %, which forces the bottom band to 1.29x the top band's C.
There the varactor's relative span is 1.29x smaller, and the 1.2 % margin
would need a mean slope of about 134 fF/V over 15-85 %. That fits inside
109-137 fF/V only if C(V) were exactly linear. The two-section varactor
reaches a max/mean of 1.09-1.12 within a band.

**Status.** Not fixed. The locked overlap row (1.0 %) is met with 0.065 %
to spare. What would close it: a bank whose low bands add a switched
varactor section; or a narrower band plan (the top bands have 0.04-0.15 %
spare). The same f^3 law makes kvco_ratio over all 16 bands 1.30 and
kvco_min/max 76.6/134.3 MHz/V. Within the lock bands max/mean is at most
1.12 and Kvco is 88.7-119.6.

**Later** (tail-fed core, bit 0 of about 31 fF a side, section l at 0.33
VREG; `python3 benches/deslo.py deck benches/osc.sp --corner C --set
vreg=1.0`): spans over 15-85 % are 1.89-2.20 % at tt, 1.72-2.02 % at ss and
2.04-2.36 % at ff (commit dfea0f1); the least overlap is 1.26 % at tt and
1.33 % at ff (both commits). At ss
the grid reads 1.01 % between bands 7 and 8 (the step across the bench's two
tanks, read 0.89 % where settled points give 0.75 %); the other ss overlaps
are 1.04-1.26 %, bands 12-14 at 1.04-1.08 % against 1.1 %. Still unmet at
ss.

**Second round** (taps from VREF, commit e4f1f36; `python3 benches/spice.py
benches/osc.sp --corner C --set vreg=1.0`): least overlap 1.20 % (tt), 1.53 %
(ff); at ss the grid's overlaps are 1.12-1.41 % except the cross-tank pair
7 -> 8, which reads 0.94 % on the grid and 1.18 % from settled points
(tank-osc-bench-schedule). The ss overlap of 1.1 % is met; the least is
bands 13 -> 14 at 1.12 %. Kvco at the lock points is still above 120
(vco-kvco-corners), so the span is bought with Kvco.
