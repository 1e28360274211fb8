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

## Phase noise

Benches: benches/isf.sp (the impulse sensitivity function), benches/osc_snap.sp (one
settled cycle, every node), benches/osc_fm.sp (FM gains), benches/osc_noise.sp (.noise at
the cycle's bias points), run together by benches/phase_noise.py: `python3
benches/phase_noise.py --corner C [--band B --vctrl V --vreg V --vref V]`. Without the four
values it first runs the regulator, bias and tuning-grid benches and takes the lock point of
word 0.58 as the model bench does. `phase_noise.vco_noise(corner, base, band, vctrl, vreg,
vref)` returns the same figures to the model bench and `make budget`. Every figure here is
an estimate from a linear view of the cycle.

ISF. After 40 ns of start-up, 18 kicks of 8 fC (about 1 % of a tank node's swing charge,
0.76 pC) go into TP, 11.618 cycles apart, so that their phases spread over the cycle by the
golden fraction; the run keeps 200 steps a cycle throughout. Each kick's phase shift comes
from one fit of the rising crossings of TP - TN before it and from 1.5 ns after it (one
period, one drift, one step); the shifts over the charge, h_p(x) in rad/C, are fitted with a
dc and three harmonics. TN's ISF is taken by the tank's symmetry, h_n(x) = h_p(x + pi)
(not measured by a second set of kicks). The kicks read the ISF's dc short (failure note "vco
noise: the kicks read the ISF's dc short"): a settled dc step of 20 uA into TP
(benches/osc_fm.sp) measures it instead, as 2 pi df / dI.

Sources. At 16 points of one settled cycle, TP and TN are pinned by voltage sources at
their values there and every other node of the tank (but the coil's) is held at its value
by an ideal inductor from a source, a dc feed that is open at the noise frequencies. The
operating point is then the cycle's instant, and .noise gives each device's noise in the
short-circuit currents of TP, of TN, and of both together (for the sign of one against the
other): a quasi-static view, each instant's devices as if the cycle stood still there. The
ngspice names of the kit's PSP devices (n.xt.BLOCK.INSTANCE.sg13_lv_nmos, their parts
_idid, _igig, _flicker, ...), of its rppd resistors (n....nr1, their parts "body 1/f noise",
"body thermal noise", ...) and of the MIM's series resistors (r....r1) are grouped by
instance: core (the cross-coupled pairs, their coupling and gate bias, the tail, its mirror
and the reference), coil, varactors (with their coupling, gate resistors and taps), bank
(its capacitors, switches, pull-downs and pull-ups, and the fixed capacitor) and tank loads
(the /2's and the buffer's inputs, the spine, the wire loads). A device that no group holds
stops the run, and the groups must sum to ngspice's total at every point and output.

Phase noise, S_phi(f) = a / f^2 + b / f^3 (rad^2/Hz at the tank's frequency), L = S_phi / 2:
white a = mean over the cycle of |h_p T_p + h_n T_n|^2 S at f0, / (2 pi)^2 (Hajimiri and
Lee); flicker b from each device's flicker parts at 10 kHz through the dc of its effective
ISF, with the sign of a device's transfer to its larger pin held over the cycle and the
other pin's sign from the cross term (the bound with no signs is printed as well). The
varactors' gates also carry low-frequency noise that moves the capacitance, which the pins'
currents do not see: the gates' noise voltage times the taps' measured FM gains adds to a
(white below the taps' corner, gate_corner_hz) and to b.

Check. A dc step of 20 uA into the tail node s measures the tail current's FM; the same
figure predicted from the ISF and a 1 Gohm probe's quasi-static transfers from s to the pins
agrees within 3 % at ss and 2 % at tt. At ss the kicks' charge of 4, 8 and 16 fC read the
ISF's first harmonic at 0.7035, 0.7035 and 0.7042 rad/pC (build/pn/isf_lin_4f, _16f). The kick method read an ideal LC oscillator (behavioural, build/pn/lc)
at 0.682 rad/pC against 1/(C A) = 0.676, its phase 0.01 rad from the crossing.

Measured, `python3 benches/phase_noise.py --corner C --band B --vctrl V --vreg V --vref V` at
word 0.58's lock point (from the regulator's, bias's and grid's benches of the same corner),
on the working tree after commit e88ce1e (build/pn/final_ss, build/pn/final_tt):

| figure | ss | tt |
|---|---|---|
| band, VCTRL (V), VREG (V), VREF (V) | 6, 0.4213, 0.9814, 0.8892 | 8, 0.5968, 1.0003, 0.9019 |
| tank frequency (GHz) | 3.4749 | 3.4770 |
| swing charge of a node (pC) | 0.760 | 0.816 |
| ISF rms, dc (step), dc (kicks) (rad/pC) | 0.528, -0.163, -0.130 | 0.566, -0.248, -0.208 |
| ISF fit residual (%) | 2.3 | 3.0 |
| L(1 MHz), total (dBc/Hz) | -102.3 | -98.4 |
| white only / with the flicker bound | -108.9 / -100.0 | -110.0 / -97.8 |
| core | -103.0 | -98.6 |
| coil | -121.9 | -123.0 |
| varactors | -110.8 | -113.6 |
| bank | -131.8 | -131.5 |
| tank loads | -139.2 | -139.7 |
| L(100 kHz), total | -73.2 | -68.7 |
| flicker corner (MHz) | 3.6 | 13.3 |
| varactor gates' share at 1 MHz, their corner (MHz) | -110.9, 1.19 | -113.6, 1.88 |
| FM: VREF (MHz/V) | -72.5 | -209.2 |
| FM: IB1, IB2 (MHz/uA) | +0.079, +0.012 | +0.110, +0.013 |
| FM: th, tl taps (MHz/V) | -111.9, -14.0 | -90.7, -60.0 |
| FM: tail, measured / predicted (MHz/uA) | -0.0484 / -0.0472 | -0.0753 / -0.0740 |
| run time (wall, two runs at a time; ISF deck alone) | 9 min 15 s; 3 min 55 s | 8 min 39 s; 3 min 46 s |

What sets it. The white floor (ss): the pmos pair (2.65 each in a, rad^2 Hz) and the nmos
pair (0.90 each) over the coil (1.25); at tt the pmos pair 3.34 each, the tail 1.34, the nmos
pair 0.87, the coil 0.96. The ISF of TP peaks before the crossing of TP - TN (its first
harmonic 0.35 rad early at ss, 0.57 at tt), so the pmos pair's triode noise near the top of
the swing counts. Near 1 MHz two low-frequency paths dominate: the tail current's flicker,
almost all from the mirror input XB7 (10.9/0.6 um, its noise copied 110 times to the tail;
then XR, XN4, XP2, XD1), through the tail's FM (-0.048 MHz/uA at ss, -0.075 at tt); and the
thermal noise of the varactor tap XRTH (50 kohm to VREF, about 2 pF at th: corner 1.2 MHz at
ss) through section h's FM (-112 MHz/V at ss, -91 at tt). Not changed in this round.

Not covered: a second set of kicks into TN (symmetry assumed); the noise of VREF, VREG,
VCTRL and the bias currents, which the loop side takes with the FM gains above (VREF's gain
holds its tap and its reference together); the gates' noise above their corner (taken as
white, an overestimate above about 1.2 MHz); any corner but ss and tt.
