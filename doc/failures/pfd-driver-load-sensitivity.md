# pfd: UP driver's delay and levels move with the filter's current

Seen: benches/pfd.sp at tt (11 phase errors over 5-95 %, lpf as the load).
(1) With the UP driver at 4 um n / 8 um p, the transfer bowed: 0.25-0.32 % of
T worst deviation from the best line, quadratic in the duty. (2) With the
driver fed straight from the 2 um output NAND of the mux, the slope was 1 %
above VREG/T (pfd_gain_err_pct 1.0); a scratch run showed REF->UP moving
from 507 to 482 ps and DIV->UP from 484 to 518 ps between 5 % and 95 %,
while the latch's own delays did not move (247 ps both ways at every point).
A driver twice as large (8/20 um) made it worse: gain +1.16 %, bow 0.21 %.

Cause: UP drives lpf's 4k R1 into a node that sits at the duty x VREG, so
the driver carries up to 0.24 mA, one way or the other, depending on the
lock point. (1) The p/n on-resistance mismatch turns that into a level sag
that differs high and low: a bow of D(1-D) dR / R1. (2) A slow input edge
(fan-out ~7 into the driver) lets the load current shift the driver's
switching point and its output edge, so the pulse's area gains or loses
tens of ps with the duty: a gain error. A bigger driver loaded the mux more
and slowed the edge further.

Fix: driver p raised to 10 um (bow 0.07 % of T), and a 3/7 um pre-driver
between the mux and the driver (fan-out 2). The delays now move 14-15 ps
over 5-95 %; benches/pfd.sp at tt: pfd_lin_err_pct 0.16, pfd_gain_err_pct
0.59. The remaining gain error is linear and is the detector gain the model
fits (K_pd = 1.006 VREG / 2 pi at tt).

Later: with R1 at 2k the driver became 8/20 um behind a 4/9 um pre-driver
(pfd-driver-resistance.md); benches/pfd.sp at tt reads linearity 0.11 % of T
and gain +0.68 %.
