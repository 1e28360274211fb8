# vco: the loaded tank's oscillator

blocks/vco.spice, with blocks/coil.spice (2 nH, Q 10 at 3.47 GHz) and
blocks/tank.spice (vco, coil, cml_div2, outbuf, spine and the wire loads)
around it. Ports VREG VSS VCTRL B0 B1 B2 B3 TP TN VREF: VREF is the bias
block's 0.90 V, taken on gates only. Benches: benches/osc.sp (start-up loop
gain in every band and the 16 x 9 tuning grid) and benches/osc_point.sp (one
band and control voltage: frequency, current, swing, pushing, capacitance at
VCTRL); both drive VREF at 0.90 V.

## Design

Core. An nmos pair (150 um, l 0.13 um) cross-coupled, and a pmos pair (150
um) cross-coupled through 1 pF MIM with its gates held at vbp. A pmos tail
(1200 um, l 0.6 um) feeds both pairs: 2.07 mA at tt, 1.84 at ss, 2.4-2.5 at
ff. The pairs were widened from 120 um to keep the start-up loop gain at 2
or more at ss with the lower current.

Reference. An nmos follower (4/4 um) with its gate on VREF puts VREF - vgs
(0.34 V at tt) across 22 kohm: about 15 uA, drawn from VREG through a weak
pmos diode (80/2 um) that leaves the follower saturated at VREG 0.97 V. A
pmos copy and an nmos mirror (60/3 um) carry it to the tail's mirror input
(1/110 of the tail, l 0.6 um), whose drain is held at the tail's drain
voltage s by a replica of the pmos pair (gate at vbp), so the two see the
same vds at any VREG. A third copy through 46 kohm from VREG sets vbp = VREG
- 0.7 V: s follows VREG, leaving the pmos pair headroom for the swing's top.
No dc current is drawn from VREF: an operating-point run of the loaded tank
(scratch deck, tt, VREG 0.97-1.03 V) reads 0.08-0.09 nA of gate leakage
into it.

Bank. Four binary bits, each a MIM pair across the tank with an nmos switch
between them, pull-downs on and weak pull-ups to VREG off. Bit 0 is about 31
fF a side. Fixed capacitor 16.7 um square (cut from 18.15 um for the wider
pairs).

Varactors. lv nmos with rfmode=1, source and drain on VCTRL, gates
ac-coupled to the tank. Section h (10.6 um2, coupled by 4x its cox) has its
gates at VREF through 50 kohm and 0.3 pF; section l (4 um2, 2x) at the
follower's output (0.34 V) through 20 kohm and 0.3 pF. Neither tap follows
VREG. Section h was made larger and section l smaller than in the first
round: with the h gates at 0.90 V instead of VREG, the old sizes gave Kvco
falling from 130 to 63 MHz/V between 25 and 75 % (tt).

## Measured

Commands: `python3 benches/spice.py benches/osc.sp --corner C --set vreg=1.0`
(grid and start-up; grid on commit fe61e60, first hold 110 ns), `python3
benches/spice.py benches/osc.sp --corner C --set grid=0 --set vreg=0.97`
(start-up at the low VREG), `python3 benches/spice.py benches/osc_point.sp
--corner C --set band=8 --set vctrl=0.5` (point, VREG 1.0 V, VREF 0.90 V), the
start-up and point runs on commit e4f1f36.

| figure | tt | ss | ff |
|---|---|---|---|
| start-up loop gain, least of 16 bands (VREG 0.97 V) | not run | 2.12 | not run |
| start-up loop gain, least (VREG 1.0 V) | 2.71 | 2.16 | 3.24 |
| fosc_low / fosc_high (GHz) | 3.270 / 3.711 | 3.223 / 3.691 | 3.285 / 3.688 |
| band overlap, least (%) | 1.37 (14 -> 15) | 1.16 (13 -> 14) | 1.50 (14 -> 15) |
| band step (%) | 0.63-0.78 | 0.69-0.86 | 0.57-0.70 |
| lock windows cover 3.41-3.54 GHz (%) | 100 | 100 | 100 |
| Kvco at the lock bands, 25-75 % (MHz/V) | 89.4-133.5 | 83.2-132.5 | 97.6-136.7 |
| Kvco max/mean within a lock band | 1.11 | 1.16 | 1.11 |
| vco current (grid, band 8, 50 %, mA) | 1.98 | 1.71 | 2.38 |
| differential swing, pp (V) | 1.54 | 1.42 | 1.60 |
| grid run time (s, one core, 8 cores shared by 10-14 runs) | 647 | 395 | 576 |

The vco's bias settles slowly after start-up: at ss a tank read 0.27 % low
16 ns after start, and from 100 ns on within about 0.04 % of what it read at
400 ns (failure note "tank: the grid read the overlap from band 7 to band 8
low at ss"). The grid reads no point before 110 ns. Before commit fe61e60 it
read each tank's first band 10-26 ns after start; that grid's figures
(commit e4f1f36): tt overlap 1.20 %, steps 0.55-0.93 %, fosc_high 3.701 GHz;
ss overlap 0.94 % (7 -> 8), steps 0.65-1.04 %; ff overlap 1.53 %, steps
0.54-0.71 %. At ss, band 7 at 15 % and band 8 at 85 %, left alone for 400
ns, give an overlap of 1.22 % (3.41542 and 3.45714 GHz); the grid reads
1.18 % for that pair.

The current settles with the bias: the grid's band 8 at 50 % drew 2.07 mA
(tt) and 1.84 mA (ss) 18 ns after start, and 1.98 and 1.71 mA 118 ns after.
The point runs below read 150 periods from 15 ns after start, before the
bias has settled: at ss they read 0.18-0.25 % low.

Points and the corner crossings, `python3 benches/spice.py benches/osc_point.sp
--corner C [crossing] --set band=8 --set vctrl=0.5`, and the start-up runs
`python3 benches/spice.py benches/osc.sp --corner C [crossing] --set grid=0 --set vreg=0.97`:

| run | fosc band 8 (GHz) | current (mA) | swing pp (V) | pushing (MHz/V) | cvctrl (fF) | start-up, least |
|---|---|---|---|---|---|---|
| tt | 3.4627 | 2.05 | 1.54 | +28.4 | 175 | 2.71 (1.0 V) |
| ss | 3.4252 | 1.79 | 1.46 | +109.8 | 176 | 2.12 |
| ff | 3.4671 | 2.42 | 1.59 | -219.2 | 210 | 3.24 (1.0 V) |
| ss, -40 C (--temp -40) | 3.3981 | 2.10 | 1.77 | +978 | 126 | 2.57 |
| ff, 125 C, 1.14 V (--temp 125 --vdd 1.14) | 3.5087 | 2.30 | 1.38 | -255 | 235 | 2.43 |
| ss devices, bcs R/C (--res bcs --cap bcs --hbt bcs) | 3.6014 | 2.11 | 1.69 | +176 | 174 | 2.40 |
| ff devices, wcs R/C (--res wcs --cap wcs --hbt wcs) | 3.3169 | 2.14 | 1.44 | -88.2 | 210 | 2.76 |

What moved: the current stays within 1.79-2.43 mA (3.5 mA budget) at every
corner and crossing, the reference no longer following temperature as the
first round's constant-gm loop did (1.44-3.36 mA). Start-up holds 2.12 or
more everywhere. The pushing does not: it runs from +978 MHz/V (ss, -40 C,
the largest swing, 1.77 V) to -255 (ff, 125 C, 1.14 V). The varactors' C-V
moves with the corner now that the taps are steady: cvctrl at 50 % reads
126 fF at ss and -40 C against 235 fF at ff and 125 C.

Phase noise: not estimated.

## Pushing

With the taps and the reference taken from VREF, the first round's two
shares (taps about -100 MHz/V, the reference about -135) are gone, and
what remains comes through the swing: the varactors' large-signal
capacitance follows it. The swing follows VREG where its top reaches the
pmos pair's headroom (negative pushing, high current) and follows the tail
current where the tail is short of vds (positive pushing); with 1.0 V for
the tail, the pmos pair and the nmos pair together, the crossing between
the two falls at a different bias at each corner. The attempts and their
figures are in doc/failures/vco-pushing.md: the best single figure was -4.4
MHz/V (tt, an earlier bias), the committed design's worst at the signoff
corners is -219 MHz/V (ff), against about 26 MHz/V. Unmet.
