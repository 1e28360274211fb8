# lpf: the pole windows are narrower than the kit's RC spread

Seen: hand calculation (not simulated: tt only while designing) from the
kit's corner libraries for the filter as built (R1 4k, C1 5.75 pF, R2 35.2k,
C2 0.385 pF MIM + 35 fF of wire and vwin + the varactor). benches/lpf.sp at
tt with a 100 fF varactor gives p1 5.58 MHz, p2 10.78 MHz, ripple 1.66 mV.
At ss (res_wcs 286 ohm/sq and +2 % from tc1 170 ppm/K at 125 C, cap_wcs
+10 %) the poles fall to 4.53 and 8.92 MHz; at ff (res_bcs 234 ohm/sq and
-1 % at -40 C, cap_bcs -10 %) they rise to 6.82 and 13.32 MHz, and the
ripple, which goes with p1 x p2, to ~2.5 mV. With a 300 fF varactor: ss
3.88 / 7.67 MHz, ff 5.62 / 11.43 MHz.

Cause: the locked corners move rppd and cap_cmim together (ss: res/cap wcs;
ff: res/cap bcs), so every RC product moves by x1.23 / x0.80 (-19 %/+24 %
in frequency), while each pole window (4.5-6, 9-12 MHz) is only +-14 %
about its centre. No fixed rppd/cap_cmim filter puts both poles inside at
both corners, even with a known varactor; and at ff, poles above the window
mean a ripple above 2 mV, since the ripple is set by the product of the
poles. The varactor's spread (lpf-varactor-load.md) uses up most of the
window at tt already.

Fix: none in the first cut; the poles are centred at tt over a 50-300 fF
varactor, so ss and ff miss by about the same margin. Options for the lead:
a 2-bit trim of R1 and R2 (rppd segments switched by transmission gates, set
from the corner or a one-time RC measurement) would hold the RC spread to
about +-6 %; or the p1/p2 and ripple budget rows restated against the
bandwidth rows, which are computed from the corner's own poles (design
review R2).
