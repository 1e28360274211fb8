# vco: the loaded tank's oscillator

blocks/vco.spice, with blocks/coil.spice (2 nH, Q 10 at 3.47 GHz) and
blocks/tank.spice (vco, coil, cml_div2, outbuf, spine and the wire loads)
around it. Benches: benches/osc.sp (start-up loop gain in every band and the
16 x 9 tuning grid) and benches/osc_point.sp (one band and control voltage:
frequency, current, swing, pushing, capacitance at VCTRL).

## Design

Core. An nmos pair (120 um, l 0.13 um) cross-coupled as usual, and a pmos
pair (120 um) cross-coupled through 1 pF MIM with its gates held at vbp
(about 0.15-0.2 V). A pmos tail (390 um, l 0.3 um) feeds both pairs with
2.3 mA. The first loop's core had no tail: its pairs' gate-source voltages
shared VREG at a 0.49 V common mode, sat near threshold, and could not start
from rest at ss (loop gain 0.70-0.86). Here the current is set by the tail,
the nmos pair's gate drive is the common mode, and the pmos pair's gate
drive comes from vbp, not from the supply split; the start-up loop gain is
2.25 or more in every band at ss.

Reference. A constant-gm loop in weak inversion (unit nmos 20/1 um, 8x, 5.6
kohm) gives about 15 uA, the same within 15 % at ss, tt and ff; a copy sets
the tail (1:156) and vbp (10 kohm). It moves 28-50 %/V with VREG.

Bank. Four binary bits, each a MIM pair across the tank with an nmos switch
between them, pull-downs on and weak pull-ups to VREG off. Bit 0 is about 31
fF a side: 0.77 % step at band 0, 0.62 % at band 14 (tt).

Varactors. lv nmos with rfmode=1, source and drain on VCTRL, gates
ac-coupled to the tank. Section h (8.2 um2, coupled by 4x its cox) has its
gate at VREG; section l (13.1 um2, 2x) at 0.33 VREG. Gate bias settles in 3
ns.

## Measured

Commands: `python3 benches/deslo.py deck benches/osc.sp --corner C --set
vreg=V` and `python3 benches/deslo.py deck benches/osc_point.sp --corner C
--set band=B --set vctrl=0.5` (VREG 1.0 V unless said; commit dfea0f1's
blocks).

| figure | tt | ss | ff |
|---|---|---|---|
| start-up loop gain, least of 16 bands (VREG 0.97 V) | 2.48 | 2.25 | see crossings |
| start-up loop gain, least (VREG 1.0 V) | 2.53 | 2.33 | 2.64 |
| fosc_low / fosc_high (GHz) | 3.228 / 3.658 | 3.155 / 3.590 | 3.299 / 3.720 |
| band overlap, least (%) | 1.26 | 1.01 | 1.33 |
| band step (%) | 0.62-0.77 | 0.65-0.89 | 0.51-0.80 |
| lock windows cover 3.41-3.54 GHz (%) | 100 | 100 | 100 |
| Kvco at the lock bands, 25-75 % (MHz/V) | 75.7-121.1 | 85.4-113.0 | 63.2-134.1 |
| Kvco max/mean within a lock band | 1.20 | 1.11 | 1.26 |
| vco current (band 8, 50 %, mA) | 2.26 | 2.40 | 2.21 |
| differential swing, pp (V) | 1.49 | 1.56 | 1.42 |
| grid run time (s, one core) | 190 | 257 | 210 |

The ss overlap (1.01 %) and the largest ss step (0.89 %) are the step from
band 7 to band 8, which crosses the bench's two tanks; settled points
(osc_point, ss, 50 %) give 3.36799 and 3.34290 GHz, a 0.75 % step, where the
grid reads 0.89 % (doc/failures/tank-osc-bench-schedule.md).

Pushing, osc_point (VREG stepped by 20 mV, VCTRL held, 0.5 V): tt band 5
-342 MHz/V; ss band 7 -180, band 8 -171 MHz/V. Capacitance at VCTRL
(cvctrl_ff): 240 fF at tt (band 5), 228-229 fF at ss (bands 7, 8).

Phase noise: not estimated.

## Pushing: where it comes from, and the ports a fix needs

Scratch copies of the vco (build/run/vco/exp, two loaded tanks at VREG 0.98
and 1.02 V, tt, band 4, VCTRL 0.5 V), each holding a part at 1.0 V:

| what follows VREG | pushing (MHz/V) |
|---|---|
| everything (the committed vco) | -314 |
| all but the varactor taps | -212 |
| only the tail (the reference's 14.5 uA and vbp held) | -77 |
| only the tail, reference 10 uA (tail 1.55 mA) | -18 |

So the taps give about -100 MHz/V, the reference's supply dependence about
-135, and at 2.3 mA the tail runs the swing into its headroom (the pmos
drains reach s): at 1.55 mA it is current-limited and pushes -18 MHz/V.
A tap that does not follow VREG cannot be made inside the vco without
moving the varactors' edges with the corner (doc/failures/vco-pushing.md).
A design that meets 0.25 Kvco needs two ports the architecture's vco does
not have: VREF (the bias block's 0.90 V) for the varactor taps, and a bias
current sink (like IB1) for the tail's mirror, with the tail near 1.5 mA and
wider pairs for the start-up margin at ss.
