# cml_div2: CK did not reach full swing at 3.8 and 4.0 GHz

Seen: benches/cml_div2.sp at tt (VREG 1.0 V, 0.35 V peak a side), first cut.
The latches divided at every frequency, but CK swung only 0.10-0.72 V at
3.8 GHz input, so divides_ok_3p8 and divides_ok_4p0 were 0 (no rise through
0.8 VREG).

Cause: the CML-to-CMOS stage was an ac-coupled self-biased inverter of
1 um / 2 um. At VREG = 1.0 V the lv NMOS threshold (~0.5 V) puts its trip
point in weak inversion; with the latch's 0.42 V swing it saw only +-0.18 V
and gave ~40 uA/um, too little to slew its ~25 fF load in half a 1.9 GHz
period. The weak cross-coupled pair on its output slowed it further.

Fix: latch loads 1.5 -> 2 kohm (more swing), coupling MIM 38 -> 63 fF,
first inverter 2 um / 4 um, a second inverter before a 3 um / 6 um driver,
and the cross-coupled pair cut to a fifth of the inverter. CK now swings
0..VREG at 4.0 GHz; divides_ok is 1 at 3.0-4.0 GHz.
