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
fF a side: 0.78 % step at band 0, 0.63 % at band 14 (tt).

Varactors. lv nmos with rfmode=1, source and drain on VCTRL, gates
ac-coupled to the tank. Section h (8.2 um2, coupled by 4x its cox) has its
gate at VREG; section l (13.1 um2, 2x) at 0.33 VREG. Gate bias settles in 3
ns.

## Measured

Commands: `python3 benches/deslo.py deck benches/osc.sp --corner C --set
vreg=V` and `python3 benches/deslo.py deck benches/osc_point.sp --corner C
--set band=B --set vctrl=0.5` (VREG 1.0 V unless said). The grid table is the
committed vco (fixed capacitor 18.15 um); the point runs below were made on
commit dfea0f1 (18.3 um), whose frequencies sit 0.35-0.45 % lower.

| figure | tt | ss | ff |
|---|---|---|---|
| start-up loop gain, least of 16 bands (VREG 0.97 V) | 2.48 (dfea0f1) | 2.26 | 2.58 (dfea0f1) |
| start-up loop gain, least (VREG 1.0 V) | 2.54 | 2.34 | 2.64 |
| fosc_low / fosc_high (GHz) | 3.239 / 3.674 | 3.166 / 3.606 | 3.309 / 3.735 |
| band overlap, least (%) | 1.26 | 1.01 | 1.33 |
| band step (%) | 0.63-0.78 | 0.66-0.89 | 0.52-0.81 |
| lock windows cover 3.41-3.54 GHz (%) | 100 | 100 | 100 |
| Kvco at the lock bands, 25-75 % (MHz/V) | 76.2-122.0 | 82.2-110.1 | 63.6-139.3 |
| Kvco max/mean within a lock band | 1.18 | 1.09 | 1.26 |
| vco current (band 8, 50 %, mA) | 2.26 | 2.40 | 2.21 |
| differential swing, pp (V) | 1.49 | 1.56 | 1.43 |
| grid run time (s, one core, dfea0f1) | 190 | 257 | 210 |

The grid's cubic fit (benches/tuning.py's fit_bands) misses the grid by at
most 0.041 % (tt), 0.024 % (ss), 0.066 % (ff), 0.084 % (ff, wcs R/C): above
0.05 % at ff, where the tuning curves bend most (the model anchors its fit
at the lock point with osc_point).
ff devices with wcs R/C (`--corner ff --res wcs --cap wcs --hbt wcs`):
3.124-3.563 GHz, overlap 1.30 %, windows cover 100 % (on dfea0f1 they
covered 97.8 %; the fixed capacitor was then cut, moving the plan up
0.4 %); ss devices with bcs R/C, on dfea0f1: 3.361-3.788 GHz, cover 100 %.

The ss overlap (1.01 %) and the largest ss step (0.89 %) are the step from
band 7 to band 8, which crosses the bench's two tanks; settled points
(osc_point, ss, 50 %) give 3.36799 and 3.34290 GHz, a 0.75 % step, where the
grid reads 0.89 % (doc/failures/tank-osc-bench-schedule.md).

Pushing, osc_point (VREG stepped by 20 mV, VCTRL held, 0.5 V): tt band 5
-342 MHz/V; ss band 7 -180, band 8 -171 MHz/V. Capacitance at VCTRL
(cvctrl_ff): 240 fF at tt (band 5), 228-229 fF at ss (bands 7, 8).

Corner crossings on dfea0f1, `python3 benches/deslo.py deck benches/osc_point.sp
--corner C [crossing] --set band=5 --set vctrl=0.5 --set vreg=1.0` and the
start-up runs `... benches/osc.sp ... --set grid=0 --set vreg=0.97`:

| run | fosc band 5 (GHz) | vs tt | current (mA) | swing pp (V) | pushing (MHz/V) | cvctrl (fF) | start-up, least |
|---|---|---|---|---|---|---|---|
| tt | 3.4873 | | 2.24 | 1.56 | -342 | 240 | 2.48 |
| ss | 3.4195 | -1.9 % | 2.35 | 1.61 | -195 | 227 | 2.25 |
| ff | 3.5489 | +1.8 % | 2.20 | 1.50 | -521 | 253 | 2.58 |
| ss, -40 C (--temp -40) | 3.4400 | -1.4 % | 1.44 | 1.28 | +171 | 217 | 2.10 |
| ff, 125 C, 1.14 V (--temp 125 --vdd 1.14) | 3.4944 | +0.2 % | 3.36 | 1.68 | -519 | 308 | 2.77 |
| ss devices, bcs R/C (--res bcs --cap bcs --hbt bcs) | 3.6217 | +3.9 % | 2.52 | 1.72 | -318 | 229 | 2.54 |
| ff devices, wcs R/C (--res wcs --cap wcs --hbt wcs) | 3.3687 | -3.4 % | 1.87 | 1.34 | -206 | 269 | 2.26 |

What moved: the MIM corner moves the tank by -3.4/+3.9 % against the
transistor corner opposite, twice the signoff corners' -1.9/+1.8 %; the
ff/wcs grid on dfea0f1 left 2.2 % of 3.41-3.54 GHz outside the lock
windows, so the fixed capacitor was cut to move the plan up 0.4 %. The reference current
follows temperature: 1.44 mA at ss and -40 C, 3.36 mA at ff and 125 C (the
3.5 mA budget nearly used). Pushing changes sign at the low current (the
swing is no longer held by the tail's headroom). Start-up holds 2.10 or
more everywhere.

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
