# vco: first core did not sustain oscillation

**Seen.** Prototype deck (build/, loaded tank, band 8, 0.5 V control, tt):
with NMOS 16 um and PMOS 32 um the kicked tank rang down. The differential
swing was 1 uV after 15 ns, and 0.86 mA flowed from VREG at the operating
point, most of it the /2.

**Cause.** The lv devices' threshold is near 0.45-0.5 V. At VREG = 1.0 V
with the tank's common mode at 0.5 V, both pairs sit at threshold: 5.8 uA/um
(NMOS) and 3.9 uA/um (PMOS) at 0.5 V. With 16/32 um the pairs' gm (about
2 mS each) is below 2/R_p of the 440 ohm tank.

**Fix.** NMOS 40 um and PMOS 64 um (equal currents at the common mode). It
starts with about 1.6x margin at tt and settles voltage-limited at about
0.47 V per side, 1.9 mA for the core. There is no tail: 1.0 V leaves no
headroom for one. The corners (ss start-up, ff current) are not yet run.
