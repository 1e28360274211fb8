# outbuf: 10-90 % edge at FAR stays at ~90 ps at 3.41 GHz

Seen: benches/outbuf.sp at tt (0.35 V peak a side). With the driver at
26 um / 64 um the far end gives trise 89.6 ps, tfall 90.2 ps at 3.41 GHz
(86.7 / 87.0 ps at 3.54 GHz) for 2.86 mA; at 0.5 V peak 90.5 / 90.8 ps for
2.97 mA; at 0.3 V peak 89.2 / 89.5 ps. Earlier tries with the same chain: a
30 % larger driver and stage 3 (34 / 84 um) gave 89.9 / 88.2 ps at 3.41 GHz
for 3.22 mA (over the 3 mA budget); 28 / 72 um gave 89.8 / 89.4 ps for
3.005 mA. The edge hardly moves with the driver.

Cause: the spine (4 x 50 ohm, 4 x 100 fF) never settles within half a period
at 3.4-3.5 GHz, so its far end is close to a sine, whose 10-90 % time is
0.295 of a period (86.5 ps at 3.41 GHz). A scratch study (an ideal pulse
through a resistor into blocks/spine.spice, 10-90 % of the far-end swing)
gave at 3.41 GHz: 81 ps behind 0 ohm, 86-88 ps behind 20 ohm, 89-93 ps
behind 40 ohm; at 3.54 GHz 80, 84-88 and 86-90 ps. Measured rail to rail
(0.12-1.08 V) no driver passes at all: the far end does not reach those
levels. The 72 ps of design review R9 is the spine's settled step response,
which a 3.5 GHz clock never shows. An effective driver of ~20 ohm would hold
~87 ps, but in this process that is about three times the present driver,
and its gates alone would take the current past 3 mA (the spine itself
takes ~1.4 mA at 3.4 GHz).

Fix: none within both budgets. The cell keeps the driver that meets 3 mA
(2.86 mA at 0.35 V, 2.97 mA at 0.5 V) and sits on the 90 ps edge budget at
3.41 GHz (89.6-90.8 ps over 0.3-0.5 V peak; met at 3.54 GHz with ~3 ps to
spare). A conflict between the R9 edge budget and the outbuf current budget for
this spine model; the edge is printed as 10-90 % of the far end's own swing,
with that swing (far_vpp_v) beside it.

Again on the stand-in tank bench at each corner's own supply (3.41 GHz is the
worse frequency; `python3 benches/spice.py benches/outbuf.sp --corner C`), with
the 3/6 um input inverter that the ss corner needs (outbuf-ss-chain-stall.md):
rise/fall 90.04/90.97 ps and 2.996 mA at tt, 87.96/89.74 ps and 2.31 mA at ss,
88.90/90.25 ps and 3.45 mA at ff (1.26 V, -40 C). The spine alone takes
1.64 mA at ff behind an ideal driver.

Attempts recorded (edge and current together): (1) driver 26/64 um, 89.6/90.2 ps
at 2.86 mA (tt, 1.2 V); (2) 34/84 um, 89.9/88.2 ps at 3.22 mA; (3) 28/72 um,
89.8/89.4 ps at 3.005 mA. Unmet: best edge 90.97 ps at tt and 90.25 ps at ff
(26/64 um, today's cell), best ff current 3.45 mA; the edge and the current
cannot both be met with this spine model and an unregulated CMOS driver.

Second round, the current at ff. The spine alone, driven by an ideal
1.26 V square wave (15 ps edges) at 3.54 GHz through 0, 10, 20, 30 ohm
into blocks/spine.spice with the top netlist's 5 fF at OUT, draws 1.47,
1.47, 1.46, 1.44 mA from the supply (the source's current while high, mean
over 5-10 ns; its far end 10-90 % 79.1, 82.2, 85.0, 87.3 ps); at 3.41 GHz
1.42 mA behind 0 ohm (a scratch ngspice deck in build/run/outbuf2/spine,
not a project bench). That is the spine's charge, sum of C x swing x f,
about 405 fF x 1.05 V x 3.54 GHz: no driver changes it much. It leaves
about 1.5 mA for the driver's own drain and crowbar charge (about 0.3 mA
at 26/64 um), its gates (about 130 fF at 1.26 V and 3.54 GHz: 0.6 mA) and
the chain before it (0.3-0.5 mA), and the bias and corrector (0.05 mA):
about 2.9-3.3 mA against 3 mA, with no margin for a larger driver. The
regulated front of the supply-sensitivity note (driver 32/64 um) drew
3.50 mA at ff.

The crossings, the cell as committed (`python3 benches/spice.py
benches/outbuf.sp` with the options given, second round): ff devices at
125 C and 1.14 V (--corner ff --temp 125 --vdd 1.14) rise/fall 87.08/94.97
ps, duty 47.5 %, 3.06 mA, 171.7 ps/V; ss devices with bcs R, C, hbt
(--corner ss --res bcs --cap bcs --hbt bcs) 87.79/89.60 ps, 49.0 %,
2.28 mA, 241.3 ps/V; ff devices with wcs (--corner ff --res wcs --cap wcs
--hbt wcs) 88.97/90.31 ps, 49.0 %, 3.45 mA, 179.2 ps/V, tank load 18.3/17.8
fF; ss devices at -40 C (--corner ss --temp -40): no clock (note on the
cold slow crossing). The worst edge is the fall at ff 125 C and 1.14 V.
