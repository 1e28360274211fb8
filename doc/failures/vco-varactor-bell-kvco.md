# vco: staggered varactor sections gave a bell-shaped Kvco

**Seen.** Prototype deck (build/, loaded tank, band 8, tt): three equal
sections (8 um2 each, 216 fF coupling, gates at 1.0, 0.85 and 0.69 V). Kvco
was 83/114/137/139/125/98/66 MHz/V across 15..85 % of VREG: 99, 139 and
82 MHz/V at 25, 50 and 75 %, so max/mean was 1.30 (budget 1.25, R2).

**Cause.** Each section's C-V edge is smeared by its gate swing (0.4 V) into
a kernel about 0.5 V wide. Gate taps cannot exceed VREG, so no edge sits
above VCTRL = 0.63 V, and three kernels 0.15 V apart pile up in the middle.

**Fix.** Each section's own slope profile was measured in the loaded tank
(the other section's varactors removed, VCTRL 0-1 V). Section L (gate tap)
sat too far left and section H peaked at 0.58 V. They were refitted by
non-negative least squares with L's tap shifted, then scaled by 5 % for
overlap. The result: H has its gate at VREG, 8.2 um2 (l = 1 um), coupled
by 4x Cox; L has its gate at 0.25 VREG, 13.1 um2, coupled by 2x Cox.
Measured at tt (benches/osc.sp), Kvco in the lock bands is 89-120 MHz/V and
max/mean within a band is 1.09-1.12. A first describing-function model of
the kit's C-V got the span right but not the shape, so the sizes come from
the measured profiles.
