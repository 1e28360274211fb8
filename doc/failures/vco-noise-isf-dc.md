# vco noise: the kicks read the ISF's dc short

**Seen.** `benches/isf.sp` at ss (band 8, VCTRL 0.5 V, VREG 1.0 V, VREF 0.9 V, 24 kicks of 8 fC
into TP from 102 ns, 3.39 ns apart; build/pn/isf_ss). Each kick's phase shift was read from a
joint fit of the rising crossings before the kick and from SETTLE after it. The fit's first
harmonic held at 0.687-0.688 rad/pC for SETTLE 0.6, 1.0, 1.5 and 2.0 ns, but its dc moved
with it: -0.103, -0.115, -0.128, -0.134 rad/pC. The crossings' fit residual was 2.2, 1.3,
0.4 and 0.16 fs, so the moving dc was not read noise.

**Cause.** Part of a kick's answer is slow: the charge that a kick leaves in the tank's
common mode and bias (the tail node s behind 1.4 pF, the pmos gates and varactor gates
behind their 3-5 ns RC) keeps moving the frequency after the amplitude has settled, for
longer than the spacing of the kicks (3.4 ns) allows to watch. The fast part (the harmonics)
is read whole; the dc is read short. The dc is what turns low-frequency noise (flicker, the
tail's noise) into phase noise, so it must not be short.

**Fix.** The dc of TP's ISF is measured as an FM gain: `benches/osc_fm.sp` steps a dc current
of 20 uA into TP and reads the frequency 25 ns later, against the windows before and after
(a linear drift cancels). 2 pi df / dI replaces the kicks' dc in the Fourier fit
(`phase_noise.vco_noise`); the kicks' own dc is kept in the result
(`isf.dc_kicks_rad_per_c`) for comparison. A second step, 20 uA into the tail node s,
checks the whole chain (this ISF and the quasi-static transfers of the noise deck's probe
from s to the pins) against a measured FM. At the ss lock point (band 6, VCTRL 0.4213 V,
VREG 0.9814 V, VREF 0.8892 V; build/pn/lock_ss/phase_noise) the step read the dc as -0.163
rad/pC against the kicks' -0.127, and the tail's FM was predicted at -0.0468 MHz/uA against
-0.0484 measured (3 % apart); with the kicks' dc it reads -0.0414 (14 % short).
