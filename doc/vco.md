# vco: the loaded tank's oscillator

blocks/vco.spice, with blocks/coil.spice (2 nH, Q 10 at 3.47 GHz) and
blocks/tank.spice (vco, coil, cml_div2, outbuf, spine and the wire loads)
around it. Ports VREG VSS VCTRL B0 B1 B2 B3 TP TN VREF SEARCH: VREF is the bias
block's 0.90 V, taken on gates only; SEARCH (the logic's 1.2 V level, high from reset through
the band search, low in the closed loop) closes the switch across the tail gate's filter
(section "Tail gate filter"). Benches: benches/osc.sp (start-up loop
gain in every band and the 16 x 9 tuning grid) and benches/osc_point.sp (one
band and control voltage: frequency, current, swing, pushing, capacitance at
VCTRL); both drive VREF at 0.90 V unless given the bias bench's. benches/osc_gate.sp checks the
tail gate's filter; the phase-noise decks are in section "Phase noise".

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

Phase noise, S_phi(f) = a / f^2 + b(f) / f^3 (rad^2/Hz at the tank's frequency), L = S_phi / 2:
white a = mean over the cycle of |h_p T_p + h_n T_n|^2 S at f0, / (2 pi)^2 (Hajimiri and
Lee); b(f) read at 17 offsets, 10 kHz to 100 MHz (four a decade, a second .noise run of each
output at each bias point), and taken linear in log f between them. At each offset f: each
device's flicker parts at f through the dc of its effective ISF, with the sign of a device's
transfer to its larger pin held over the cycle and the other pin's sign from the cross term;
and its white parts' excess at f over f0 (a counts a device's white noise at f0, its baseband
part included: where the baseband transfer is larger, as for the tail's mirror and the tail
gate's resistor, whose noise the tail node's and ptf's capacitance shunt at f0, the excess
(mean g(f))^2 - (mean g(f0))^2 is added, never below zero). A source behind a filter thus falls
with the filter, as its transfer does. The varactors' gates carry low-frequency noise that moves
the capacitance, which the pins' currents do not see: the gates' noise voltage at each offset
times the taps' measured FM gains adds S_f(f) f to b(f). The earlier estimate (flicker read at
10 kHz alone and extrapolated as b / f^3, the gates' white noise at 10 kHz taken as white at
every offset, no baseband excess) is printed beside it as vco_pn_1mhz_dbc_f3. The core is also
printed in three parts: the tail gate's chain (XB7, the reference behind it, the filter's
resistor, switch and capacitors), the tail (XMT, XCS) and the rest (the pairs and vbp's bias).

Check. A dc step of 20 uA into the tail node s measures the tail current's FM; the same
figure predicted from the ISF and a 1 Gohm probe's quasi-static transfers from s to the pins
agrees within 3 % at ss and 2 % at tt. At ss the kicks' charge of 4, 8 and 16 fC read the
ISF's first harmonic at 0.7035, 0.7035 and 0.7042 rad/pC (build/pn/isf_lin_4f, _16f). The kick method read an ideal LC oscillator (behavioural, build/pn/lc)
at 0.682 rad/pC against 1/(C A) = 0.676, its phase 0.01 rad from the crossing.

Measured with the earlier estimate (flicker read at 10 kHz alone, b / f^3; the first build's
tail), `python3 benches/phase_noise.py --corner C --band B --vctrl V --vreg V --vref V` at
word 0.58's lock point (from the regulator's, bias's and grid's benches of the same corner),
on the working tree after commit e88ce1e (build/pn/final_ss, build/pn/final_tt). The estimate
at the offsets, at tt, ss and ff, before and after the tail gate's filter, is in section "Tail
gate filter":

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
ss) through section h's FM (-112 MHz/V at ss, -91 at tt). The estimate at the offsets found a
third, larger than the flicker at 1 MHz: the mirror chain's thermal noise at baseband (section
"Tail gate filter").

Not covered: a second set of kicks into TN (symmetry assumed); the noise of VREF, VREG,
VCTRL and the bias currents, which the loop side takes with the FM gains above (VREF's gain
holds its tap and its reference together).

## Tail gate filter (issue 13; the proposal doc/supply_noise_changes.md, change 1)

Design. The tail XMT's gate is the new node ptf, filtered from the mirror's node pt: XRG
(rhigh 0.5/340 um, 1.0 Mohm, 0.75-1.25 over the kit's rhigh corners) from pt to ptf, XCG1-9
(68 pF of MIM, top plates on ptf, bottom plates on VREG) beside XMT's own gate (about 5 pF,
the kit's cgg at the operating point): a corner of 2.2 kHz, 3.2 kHz at rhigh's and the MIM's
low ends. The first value, 2.0 Mohm with 46 pF (corner 1.6 kHz), is the one the tables below
were measured on; it set ptf 5.3 mV above pt at ff and 125 C through XMT's gate leakage, and
the tank rose about 11 MHz after lock there (VCTRL 87-99 mV down). Half the resistance with
R C^2 held (the resistor's noise in the jitter band) halves the offset: 2.69 mV at ff and
125 C, 2.13 mV at ff (-40 C) (benches/osc_gate.sp gate_leak_mv, working tree after commit
8a93618 with this value), and the noise budget at tt reads the same (jitter 0.673 ps at word 0.58,
vco_core 0.463 ps, free-running L(1 MHz) -109.2 dBc/Hz: make budget CORNER=tt on the same tree;
0.664 ps and -109.3 with 2.0 Mohm) (the review's C1 asked for 4 kHz or less: a corner inside the 10 kHz-40 MHz band lets
the type-I loop keep most of the tail's noise). XSG (nmos 2/0.13 um) across XRG, its gate on
SEARCH: closed (about 1 kohm) from reset through the band search, open in the closed loop.
Sized by the resistor's own noise, which the filter adds at ptf: above the corner its density
is 4kT / (R (2 pi f C)^2), so R C^2 sets it in the jitter band, and by XMT's gate leakage
through R (below). Capacitance to VREG, not to VSS, so that ptf rides VREG with XMT's source
(the review's C7a). Ports VREG VSS VCTRL B0 B1 B2 B3 TP TN VREF SEARCH; the tank carries SEARCH
(tank ... VREF SEARCH CK CKB CLKOUT, 5 fF of wire), the top netlist takes it from its SEARCH pin
(deslo_ctrl's, which goes to the detector too).

Start. XCG1-9 carry ptf up with VREG when EN_LDO starts the regulator, so XMT's vsg starts near
0 V, and XN4's reference current alone (9-15 uA into 73 pF) would take 2-4 us to pull ptf to its
bias. While SEARCH is high a comparator sees XMT's own gate drive: XB8 (half of XB7, its gate at
ptf) against XN6 (0.4 of XN3, so 0.8 of XB8's share); while the drive is short, e falls, an
inverter on VREG (XIP, XIN) raises eb, and XH1 with XH2 on SEARCH in series pulls pt, and ptf
through XSG, down at about 3 mV/ns; it lets go about 10 mV short of the bias, where XB7's diode
takes over. The pull-down sits on pt, whose off-state leak the diode takes (an off NMOS leaks up
to about 200 nA at ff and 125 C, 200 mV on ptf's 1 Mohm), and XH2 keeps it off in lock, so the
dc point, the filter and its noise are those of the tables below. benches/osc_start.sp runs the
chip's start: bias, regulator and loaded tank on transistors from a 10 ns VDD ramp, EN_BIAS 70
ns later and EN_LDO 1.0 us after it, SEARCH high, band 8, VCTRL at half of VREG, 1 kohm on VREG,
1 fC into TP every 50 ns; the band search's first window opens 2.0 us after EN_LDO. Figures
(`python3 benches/spice.py benches/osc_start.sp --corner C [--temp -40]`, tree of commit bb8ad13):

| figure | tt | ss | ff | ss, -40 C, 1.14 V |
|---|---|---|---|---|
| EN_LDO to a 0.3 V swing / to 90 % of the swing (us) | 0.116 / 0.122 | 0.171 / 0.177 | 0.085 / 0.087 | 0.263 / 0.264 |
| XMT's vsg at the first window, less its settled value (mV) | +0.70 | -1.54 | +0.88 | no dc point (vsg 0.5835 V) |
| ptf - pt at the first window (mV) | -0.03 | +0.41 | -0.10 | +0.42 |
| swing at the first window (V, differential peak) | 0.79 | 0.71 | 0.82 | 0.88 |

The model bench runs it at every corner (rows osc_start and osc_start_gate), and the model's
oscillator starts that long after EN_LDO (doc/failures/vco-tail-gate-cold-start.md has the
fault it mends). At ss and -40 C the dc point with the supply up finds the bias's state without
current, so that crossing has no settled figure; ptf stands 0.42 mV above pt at the window.

The decks. With SEARCH low the tail gate keeps its value for about 100 us, far beyond a run,
so a run must start it where lock leaves it (the review's C7b): at pt plus the offset of XMT's
gate leakage through XRG. benches/isf.sp, osc_snap.sp, osc_fm.sp, osc_point.sp (search=0, the
default) and loop_tank.sp run SEARCH low: an operating point with the hold off gives the
leakage offset, then a hold (0.1 S from a source at pt plus that offset) keeps ptf there while
the tank starts and its bias settles, and lets go at thold (the measurement's start; loop_tank:
8 ns before its snapshot, which benches/tloop.py hands to the whole loop's run, benches/loop.sp,
SEARCH low as before). Each prints the offset (`*_ptf_leak_mv`) and how far ptf stood from pt
plus the offset where the measurement began (`*_ptf_start_mv`; phase_noise.py prints the
largest of its three decks as vco_ptf_start_mv). benches/osc_noise.sp holds every node, ptf
with them, at the snapshot's values. benches/osc.sp runs its start-up loop gain with SEARCH
high, with VREG already up and ptf held at pt, and its grid with SEARCH low, as in lock, since the
model fitted to the grid runs the closed loop (each tank's ptf held at pt plus its offset up to
100 ns, before the first read); benches/loop_band.sp (the loop bench's band) runs SEARCH low
with ptf held there throughout its 25 ns. A first cut ran both grids with SEARCH high: the
model's tank then sat below the transistor loop's by the offset's share (the loop run at tt
drifted 1.34 degree over its ten lock cycles and its corrections after the step began 1.7 MHz
off the model's; make loop CORNER=tt on the tree of commit e93fc74). The band search sees the
tank with SEARCH high, faster or slower than the grid by the offset's share (1.39 mV at tt:
about 0.1 %, a seventh of a band step). benches/osc_gate.sp
(new) checks the gate: the leakage offset at the operating point, XMT's vsg per volt of VREG at
5 MHz with SEARCH low and high (ac), and a transient with SEARCH high to 150 ns, low after, and
bit 0 of the band flipped at 200 ns: ptf - pt and the frequency over 30 ns windows before the
fall, after it and after the step.

Runs. "Before": the first build's blocks (commit 8219f49, whose block and deck files are those
of 415a6b0) with this change's benches/phase_noise.py. "After": the working tree after commit
415a6b0 with this change (then 2.0 Mohm and 46 pF at ptf), in a copy whose blocks/tank.spice
kept the buffer's instance as committed (a VREG port for the buffer was proposed at the time and
not adopted; the point run at tt's after lock point on the working tree read the same figures to
the last printed digit). In both, the regulator's, bias's and grid's benches
(benches/blocks.py measure_blocks) and word 0.58's lock point on the grid's cubics
(model/run.py grid_lock_point), as benches/deslo.py budget takes them, then at that point
phase_noise.vco_noise and blocks.osc_point (tset 100 ns, as the model bench's point run),
from a scratch driver (build/scratch/vco, not kept). One corner's equivalent commands:
`python3 benches/phase_noise.py --corner C --band B --vctrl V --vreg V --vref V` and
`python3 benches/deslo.py deck benches/osc_point.sp --corner C --set band=B --set vctrl=V
--set vreg=V --set vref=V --set tset=100n`.

| lock point of word 0.58: band, VCTRL (V), VREG (V), VREF (V) | before | after |
|---|---|---|
| tt | 8, 0.5984, 1.0003, 0.9019 | 8, 0.5989, 1.0003, 0.9019 |
| ss | 6, 0.4213, 0.9814, 0.8892 | 6, 0.4157, 0.9814, 0.8892 |
| ff | 7, 0.5296, 1.0180, 0.9151 | 7, 0.5084, 1.0180, 0.9151 |

| L(1 MHz), dBc/Hz, by source | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| total | -91.1 | -109.3 | -95.2 | -109.7 | -89.3 | -108.1 |
| core | -91.1 | -111.0 | -95.3 | -112.7 | -89.3 | -109.2 |
| core: tail gate chain (XB7, the reference, and the filter) | -91.2 | -124.9 | -95.3 | -123.4 | -89.3 | -123.6 |
| core: tail (XMT, XCS) | -115.5 | -115.2 | -119.8 | -119.6 | -112.7 | -112.2 |
| core: pairs and vbp's bias | -113.7 | -113.3 | -114.4 | -114.2 | -113.2 | -112.5 |
| coil | -123.0 | -122.9 | -121.9 | -121.7 | -123.6 | -123.2 |
| varactors | -114.7 | -114.9 | -112.8 | -113.3 | -114.0 | -115.4 |
| bank | -131.5 | -131.3 | -131.8 | -131.6 | -131.4 | -131.1 |
| tank loads | -139.7 | -139.5 | -139.2 | -139.0 | -139.8 | -139.4 |
| white only | -112.5 | -111.9 | -113.3 | -113.0 | -111.6 | -110.5 |
| the earlier estimate (b / f^3 from 10 kHz) | -98.4 | -108.3 | -102.3 | -108.8 | -95.4 | -106.2 |
| L(100 kHz) / L(10 MHz), total | -67.1 / -118.5 | -84.7 / -131.3 | -71.7 / -124.6 | -87.1 / -132.6 | -64.4 / -114.5 | -81.2 / -130.0 |
| where the low-frequency part meets the white (kHz) | 41800 | 695 | 22500 | 1160 | 60900 | 662 |
| FM: tail, measured / predicted (MHz/uA) | -0.0759 / -0.0743 | -0.0818 / -0.0759 | -0.0484 / -0.0472 | -0.0519 / -0.0468 | -0.1003 / -0.0972 | -0.1074 / -0.1032 |
| FM: VREF (MHz/V), IB1 (MHz/uA) | -209.2, 0.109 | -58.3, 0.021 | -72.5, 0.079 | -46.2, 0.010 | -420.0, 0.117 | -88.7, 0.024 |
| ptf: leakage offset, start offset (mV) | - | 2.74, 0.07 | - | 1.28, -0.03 | - | 4.22, -0.15 |
| noise decks' wall time (s, two runs at a time) | 420 | 352 | 395 | 306 | 458 | 474 |

The first build's -91.1 dBc/Hz at tt (-98.4 by the earlier estimate, on the same run) is the
mirror chain's noise: at 1 MHz most of it is thermal noise at baseband (XB7's, XN4's and the
reference copies' channel noise, copied 110 times), which reaches the pins at low frequency but
not at f0 and which the earlier estimate did not count. The filter cuts the chain by 34/28/34
dB at tt/ss/ff; what is left at 1 MHz is the pairs' white noise, the tail's own noise (its
flicker and its thermal noise at baseband) and the varactor tap XRTH: -109.3/-109.7/-108.1
against -112, unmet (doc/failures/vco-tail-flicker.md, with the attempts). The tail's own white
share grew (a 1.35 -> 2.33 at tt): its gate no longer moves with its drain at 2f0.

Pushing at the lock point (benches/osc_point.sp as the model bench runs it, SEARCH low, the
same runs): -163.2/-57.0/-323.8 MHz/V before, -45.1/-26.0/-117.8 after (tt/ss/ff): the tail's
gate rides VREG through the MIM. With SEARCH high (the same deck, search=1, tset 100 ns, no
hold: its ptf still settling, 0.27 and 1.27 mV behind pt): -51.3 (tt), -22.1 (ss).

Grid and start-up (benches/osc.sp at the regulator bench's VREG and the bias bench's VREF,
SEARCH high, the same after runs; before: the same benches on the first build):

| figure | tt before / after | ss before / after | ff before / after |
|---|---|---|---|
| fosc_low / fosc_high (GHz) | 3.2694 / 3.7115, 3.2708 / 3.7101 | 3.2248 / 3.6941, 3.2251 / 3.6946 | 3.2762 / 3.6765, 3.2787 / 3.6751 |
| band overlap, least (%) | 1.37, 1.36 | 1.14, 1.13 | 1.49, 1.47 |
| band step (%) | 0.63-0.76, 0.63-0.76 | 0.70-0.87, 0.69-0.85 | 0.56-0.70, 0.55-0.69 |
| lock windows cover 3.41-3.54 GHz (%) | 100, 100 | 100, 100 | 100, 100 |
| Kvco at the lock bands (MHz/V) | 93.3-134.4, 90.6-131.3 | 83.6-134.2, 86.2-134.2 | 95.3-138.5, 95.3-131.2 |
| start-up loop gain, least of 16 bands | 2.72, 2.72 | 2.12, 2.12 | 3.28, 3.28 |

At ss with VREG 0.97 V (`python3 benches/deslo.py deck benches/osc.sp --corner ss --set grid=0
--set vreg=0.97 --set vref=0.889191`, after): least start-up loop gain 2.105 (band 7), at
least 2 in every band (design review R13).

The gate (benches/osc_gate.sp at each corner's after lock point; `python3 benches/deslo.py deck
benches/osc_gate.sp --corner C --set band=B --set vctrl=V --set vreg=V --set vref=V [--temp T]`):

| figure | tt | ss | ff | ff, 125 C | ss, -40 C |
|---|---|---|---|---|---|
| ptf - pt at the operating point, SEARCH low (mV) | 2.74 | 1.28 | 4.22 | 5.29 | 2.30 |
| XMT's vsg per volt of VREG at 5 MHz, SEARCH low / high (%) | 1.22 / 1.31 | 1.65 / 1.73 | 1.09 / 1.26 | 1.02 / 1.18 | 2.01 / 3.29 |
| the same, first build (ripple_head scratch deck, ac) (%) | 7.39 | 12.05 | 5.69 | | |
| ptf - pt, 30 ns before SEARCH falls / after / after the band step (mV) | -0.23 / -0.58 / -0.29 | -1.16 / -3.22 / -2.30 | 0.00 / 0.13 / 0.24 | 0.04 / 0.17 / 0.22 | -4.05 / -17.3 / -12.2 |
| frequency in the same windows (MHz) | 3475.46 / 3475.80 / 3452.12 | 3470.70 / 3470.96 / 3444.65 | 3475.34 / 3475.14 / 3497.38 | 3520.71 / 3520.20 / 3542.73 | 3437.53 / 3439.97 / 3415.79 |

XMT's gate leakage (tunnelling: 1.2 nA at tt, 0.6 at ss, 3-4 at ff, 20-30 % more at 125 C than
at 27 C; the kit's igs and igd) sets ptf above pt in lock by 1.3-5.3 mV; the switch, open with
only that across it, adds nothing seen. It builds with the filter's time constant (about 100
us) after SEARCH falls, so after LOCK: the tail current falls by gm x offset, about 2.7, 0.9 and
4.5 % (tt, ss, ff), and the tank rises at the same VCTRL by 4.6, 1.0 and 10.5 MHz
(gm x offset x the tail's FM; the point runs read +5.5, +1.1 and +11.9 MHz against the first
build's at the same point), which the loop takes up as -39 to -47, -8 to -9 and -87 to -99
mV of VCTRL at the lock points' Kvco (117, 125 and 121 MHz/V from the grid's cubics). At ff that
is 9-10 % of VREG, and about 13 % where Kvco is 90 MHz/V: a word whose lock VCTRL the search
leaves below about 37-40 % would cross vwin's 27 % after lock (the review's C3). Open: see
doc/failures/vco-tail-flicker.md. When SEARCH falls, the switch's charge and pt's own settling
from the start move ptf - pt by -0.35 (tt), -2.1 (ss), +0.13 (ff) mV between the windows and
the frequency by +0.34, +0.26 and -0.20 MHz (0.01 %); at ss and -40 C pt is still settling
from the start at 150 ns (ptf 4 mV behind it with the switch closed, then 17 mV once open; the
frequency +2.4 MHz): the chip's search gives it microseconds. A band step moves ptf by 0.1-0.3
mV through XMT's gate-drain capacitance (tt, ff), which then decays with the filter's time
constant (the review's C4: not run over 50 us). VREG's 5 MHz ripple reaches XMT's vsg at
1.0-2.0 % with SEARCH low (5.7-12 % in the first build).

Jitter, the noise budget at tt: `python3 benches/deslo.py budget --corner tt`'s steps (regulator, bias,
grid and detector benches, the lock point, benches/noise_budget.py measure, the tank's point
run, finish) on the after tree copy, run one after another by a scratch wrapper so that no more
than three ngspice runs go at once, with model/budget.py's reference floor of -135 dBc/Hz:
0.664 ps rms 10 kHz-40 MHz at the worst word (0.58; 0.664 at 0.368, 0.650 at 0.789), an
estimate. By source at word 0.58, ps: oscillator core 0.448, reference 0.322, oscillator
varactors 0.196, filter 0.158, modulator 0.139, detector 0.132, regulator 0.121, bias 0.089,
oscillator coil 0.082, dividers 0.082, oscillator bank 0.031, tank loads 0.012; the oscillator
together 0.50 ps, over its 0.35 ps share (the architecture, section "Loop and its budgets", row jitter). L at
100 kHz / 1 MHz / 10 MHz in the loop: -100.7 / -104.3 / -126.0 dBc/Hz; free-running L(1 MHz)
-109.3. The core's jitter is now the filter's own resistor and what is left of the chain inside
10-100 kHz, where the type-I loop takes the oscillator's noise down least (the review's C1),
and the tail's own noise: through an approximate loop (Kvco 116.7 MHz/V, Vpd 1 V, the filter
as two poles at 2.2 and 4.5 MHz; a sizing aid, not the budget) the chain with the filter gives
0.26, 0.09, 0.03 ps in the decades from 10 kHz, from 1.54, 2.45, 2.03 ps before, and the tail
0.15, 0.17, 0.13 ps. The chain with the filter, L at 10, 20, 50, 100 kHz: -49.2, -61.6, -77.8,
-89.9 dBc/Hz (before -38.6, -47.4, -58.8, -67.2). The first build's budget at tt read 2.22 ps
with the earlier estimate (doc/noise_budget.md); it was not rerun with the estimate at the
offsets, which through the same approximate loop gives its core 3.7 ps.
