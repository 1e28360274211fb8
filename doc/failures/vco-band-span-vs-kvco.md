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
to spare. Options for the lead: a bank whose low bands add a switched
varactor section; or a narrower band plan (the top bands have 0.04-0.15 %
spare). The same f^3 law makes kvco_ratio over all 16 bands 1.30 and
kvco_min/max 76.6/134.3 MHz/V. Within the lock bands max/mean is at most
1.12 and Kvco is 88.7-119.6.
