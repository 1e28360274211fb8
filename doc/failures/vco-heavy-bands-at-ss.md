# vco: the heavy bands give no steady oscillation at ss

Seen: `python3 benches/deslo.py model --corner ss --fcw 0.58` (the loaded
tank's bench at ss, 125 C): bands 0-9 tune in order, bands 10-15 give
frequencies out of order along VCTRL, so the rows at ss can't be computed.
The point run at ss, band 12, VCTRL 0.5 V, VREG 0.99 V ended with 15 uV across
the tank after 40 ns.

Cause. The small-signal loop gain of the tail-less complementary core
(nmos 40 um, pmos 64 um, both l = 0.13 um, gates on the opposite drains) at
rest, measured in every band with an ac run on the loaded tank (negative
conductance (gmn + gmp)/2 of the pairs against the loss Re(1/Z) + (gmn +
gmp)/2 at the tank's resonance, VCTRL 50 %):

| corner, VREG | band 0 | band 8 | band 15 |
|---|---|---|---|
| ss, 0.97 V | 0.86 | 0.76 | 0.70 |
| tt, 1.0 V | 1.18 | 1.06 | 1.00 |
| ff, 1.0 V | 1.64 | 1.51 | 1.44 |

At ss no band can start from rest; bands 0-9 ran only because the bench
kicks the tank to full swing, where the near-threshold pairs' large-signal
gm is higher than at rest. Both pairs sit near threshold: their gate-source
voltages share the one 1.0 V supply at the 0.49 V common mode, and the rest
current is 0.38 mA at ss.

Attempts:
1. Wider tail-less core, nmos 140 um and pmos 224 um (l = 0.13 um): loop
   gain 2.33-2.84 at ss (VREG 0.97 V), but 4.7 mA oscillating at tt (budget
   3.5 mA), a 2.16 V differential swing, and pushing -1270 MHz/V at tt (band
   7, 0.5 V, two tanks at VREG 0.98 and 1.02 V). A current limit (a pmos
   header from VREG) cannot help: sized to limit at ff it drops 40-150 mV
   at rest and takes the start-up margin at ss (device sweeps only).
2. Fix: the core is fed by a tail current. The nmos pair stays
   cross-coupled (its gate-source voltage is the common mode); the pmos pair
   is cross-coupled through 1 pF MIM, its gates biased at vbp (about 0.2 V),
   so its gate drive no longer shares the supply with the nmos pair; a pmos
   tail (2.3 mA, mirrored from a constant-gm reference inside the vco) feeds
   both, so the current is the same at every corner.

Measured after the fix, `python3 benches/deslo.py deck benches/osc.sp --corner
C --set vreg=V` (startgain_min, the least over the 16 bands, VCTRL 15 %):
ss at 0.97 V 2.26 (band 15), ss at 1.0 V 2.34, tt 2.54, ff 2.64; at the
crossings (VREG 0.97 V) 2.10 (ss, -40 C) to 2.77 (ff, 125 C, 1.14 V). Every band
tunes in order at ss, tt and ff; the vco draws 2.2-2.4 mA.

Second round (reference from VREF, tail 1.84 mA at ss instead of 2.3, pairs
widened to 150 um to hold the margin; `python3 benches/spice.py
benches/osc.sp --corner C --set grid=0 --set vreg=0.97`, and the grids at
1.0 V): ss at 0.97 V 2.12, ss at 1.0 V 2.16, tt 2.71, ff 3.24. With 120 um
pairs and this reference the ss margin was 1.88 (attempt not kept).
