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

Fix proposed (needs ports the vco does not have): take the varactor taps from
the bias block's VREF (0.90 V, a steady reference) and the tail's reference
from a bias current sink like IB1. Measured on a scratch copy: see doc/vco.md,
pushing.
