# vco: pushing (df/dVREG with VCTRL held) above 0.25 Kvco

Seen: the loaded tank in band 7 at VCTRL 0.357 V ran 3.4772 GHz at VREG 0.98 V
and 3.4701 GHz at 1.02 V: -178 MHz/V against about 26 MHz/V.

How it was split (tt, band 7, two loaded tanks side by side at VREG -+ 20
mV, a scratch copy of the vco whose taps, bank pull-ups or divider supply
could be held at 1.0 V while the core moved): varactor taps -73 MHz/V, the
core -104 MHz/V, bank pull-ups -6, cml_div2 supply under 1. With the taps
held, the core gave -157 MHz/V at VCTRL 0.15 V and at 0.85 V: it comes
mostly through the varactors' large-signal capacitance, which follows the
tank's swing, and the tail-less core's swing follows VREG.

Attempts:
1. Wider tail-less core (for start-up, see vco-heavy-bands-at-ss):
   -1270 MHz/V at tt, band 7, 0.5 V (taps held: -1199). Rejected.
2. Tail-fed core, scratch copy with an ideal steady tail current (1.2 mA),
   tt, band 7, 0.5 V: +4 MHz/V with the taps held, -105 MHz/V with the taps
   following VREG. A 5 % step of the tail current moved the frequency by
   -0.83 MHz, so the tail's own supply dependence matters little.
3. Tail-fed core with the taps made inside the vco from its reference
   current into resistors (section h at about 0.74 V, section l at 0.2 V):
   the reference moves 28-50 %/V with VREG (tap h 0.38 V/V at tt, 0.78 V/V
   at ss, where its pmos copy runs out of headroom), the taps spread from
   0.57 V (ff) to 0.84 V (ss), and the rectified gate currents shift these
   high-impedance nodes by 25-50 mV once the tank swings. Pushing measured
   -251 MHz/V at tt, band 0, 0.5 V. Rejected: a tap that does not follow
   VREG can only be made from device thresholds here, and those move the
   varactors' edges with the corner.
4. Tail-fed core at 1.9 mA with the taps at VREG and 0.25 VREG: tt band 0
   -224, band 15 -85 MHz/V (osc_point, VCTRL 0.5 V).
5. Now (committed, tail 2.3 mA, taps at VREG and 0.33 VREG):
   `python3 benches/deslo.py deck benches/osc_point.sp --corner C --set
   band=B --set vctrl=0.5 --set vreg=1.0` (push_mhz_per_v, VREG stepped by
   20 mV, VCTRL held): tt band 5 -342; ss band 7 -180, band 8 -171 MHz/V.
   The split on scratch copies (doc/vco.md): taps about -100, the
   reference's supply dependence about -135, and the 2.3 mA tail runs the
   swing into its headroom.

Status: unmet. Best figure of the committed design -171 MHz/V (ss, band 8);
-342 MHz/V at tt, band 5, against about 25 MHz/V. On a scratch copy with a
steady tail reference (10 uA, tail 1.55 mA), vbp and taps held: -18 MHz/V.

Fix proposed then: take the varactor taps from the bias block's VREF (0.90 V,
a steady reference) and the tail's reference from it.

Second round (the vco gets a VREF port; tank passes it). Reference current
from VREF: an nmos follower (gate on VREF, no dc current drawn from it) puts
VREF - vgs (0.34 V at tt) across 22 kohm; its drain is sensed by a weak
pmos diode and copied through an nmos mirror into the tail's mirror. Taps:
section h's gates at VREF through 50 kohm and 0.3 pF, section l's at the
follower's output through 20 kohm and 0.3 pF. The reference still moves with
VREG (the follower's output 0.11 V/V, its current 32 %/V, the tail's dc
current 80 %/V at tt: an operating-point run of the loaded tank at VREG 0.97
and 1.03 V, scratch deck in build/run/vco2), and the pushing is set by the
tail current and the swing:
`python3 benches/spice.py benches/osc_point.sp --corner C --set band=8 --set
vctrl=0.5` (VREG 1.0 V stepped by 20 mV, VCTRL held):

| attempt | tt | ss | ff |
|---|---|---|---|
| 6. follower reference, tail 1.9 mA (l 0.6 um), vbp = VREG - 0.8 V, pairs 120 um, old varactors | -4.4 | | |
| 7. as 6 with pairs 150 um, tail 125x | -19.8 | | |
| 8. as 7 with section h 10.6 um2 at VREF, section l 4 um2 (commit 8142a21) | -71.7 | +24.5 | -476 |
| 9. as 8 with a replica of the pmos pair holding the tail mirror's vds at s | -72.6 | | |
| 10. as 9 with the mirrors at l 2-4 um, tail 110x | -175 | -30.0 | -626 |
| 11. as 10 with vbp = VREG - 0.7 V (committed) | +28.4 | +109.8 | -219 |
| 12. as 10 with vbp = VREG - 0.6 V | +323 | | -0.2 |

(MHz/V; blank: not run.) What the attempts show: with the taps and the
reference steady, the frequency still moves with VREG through the swing,
which sets the varactors' large-signal capacitance. Where the swing's top
reaches the pmos pair's headroom (s, 0.2 V below VREG), the swing follows
VREG and the pushing is strongly negative (ff, 2.4-2.5 mA); where the tail
is short of vds, the tail current follows VREG and the pushing is positive
(ss, 1.8 mA; tt in attempt 12). vbp sets where that crossing falls, and it
falls at a different vbp at each corner: the tail current spreads 1.79 (ss)
to 2.42 mA (ff) with the resistor corner and the follower's threshold, and
the 1.0 V supply leaves 0.45 V for the tail and the pmos pair together.

Status: unmet. Best worst case of the committed design (attempt 11): -219
MHz/V at ff, +110 at ss, +28 at tt (band 8, 50 %), against about 26 MHz/V.
What would close it: a tail current that does not spread with the corner
(the swing then sits at one point of the headroom at every corner), or an
amplitude loop that holds the swing (a peak detector against a VREF
fraction setting the tail), both inside the vco with the ports it now has.
