# pfd: the UP driver's on-resistance is part of R1

Seen: benches/lpf.sp with the filter moved to R1 2k and the detector's 4/10 um
driver: p1 2.01 MHz at tt where the filter alone (ideal source) gave 2.23; the
bench's rdrv_ohm read 0.26k at tt, 0.33k at ss, 0.19k at ff, and p1's spread
between ss and ff grew from 1.59 to 1.64.

Cause: in lock the driver's p or n device is in series with R1 all the time;
at R1 4k (the first cut) its 0.2k was 5 % and hidden in the pole budget, at 2k
it is 13 %, and it spreads with the mos corner the same way as rppd (slow and
hot: both higher).

Fix: driver 8/20 um (4 fingers each) behind a 4/9 um pre-driver (fan-out 2.5
from the mux's 2 um nand, then 2.5 into the driver): 0.13k at tt, 0.16k at ss,
0.10k at ff. benches/pfd.sp at tt: linearity 0.11 % of T, gain +0.68 %, no
missed pulse; 154 uA from VREG at 50 % (R1's share 119 uA).
