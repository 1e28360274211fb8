# vco: L(1 MHz) above -112 dBc/Hz: the tail mirror's noise through the tail's FM

Seen: the free-running loaded tank at word 0.58's lock point read L(1 MHz) -98.4 dBc/Hz at
tt (the architecture, section Blocks, row vco: <= -112), and the noise budget put 2.13 of tt's
2.22 ps in the oscillator's core.

Cause. The tail XMT (1200/0.6 um, about 2 mA, gm about 20 mS) took its gate straight from the
mirror input XB7 (10.9/0.6 um, 18 uA), so the noise of XB7 and of the reference behind it (XF,
XRF, XD1, XP2, XN3, XN4, XR) was copied 110 times into the tail current, and the tail's FM
(-0.076 MHz/uA at tt: with gm, about 1.5 GHz per volt at the tail's gate) turned it into phase.
The earlier estimate read only the flicker, at 10 kHz, and extrapolated it as b / f^3; read at
the offsets themselves (benches/phase_noise.py, doc/vco.md section "Phase noise") the chain's
thermal noise at baseband, which the tail node's capacitance shunts at f0 and which the
earlier estimate left out, is larger than its flicker at 1 MHz: the first build reads
-91.1/-95.2/-89.3 dBc/Hz at tt/ss/ff (the earlier estimate on the same runs -98.4/-102.3/-95.4).

Runs: the first build's blocks (commit 8219f49; the same block and deck files as 415a6b0) with
benches/phase_noise.py of this change; the block benches (ldo, bias, osc grid) and the lock
point of word 0.58 as benches/deslo.py budget takes them (benches/blocks.measure_blocks,
model/run.py grid_lock_point), then phase_noise.vco_noise and blocks.osc_point at that point,
from a scratch driver in a copy of the tree (build/scratch/vco, not kept). "After" is the
working tree after commit 415a6b0 with this change, run the same way in a copy whose
tank.spice keeps the buffer's instance without VREG (blocks/outbuf.spice had no VREG port
yet).

## Attempt 1: the tail gate filtered (doc/supply_noise_changes.md, change 1; kept)

XRG (rhigh 0.5/680 um, 2.0 Mohm) from the mirror's node pt to a new node ptf at XMT's gate,
XCG1-6 (45.6 pF of MIM, top plate on ptf, bottom on VREG) beside XMT's own 5 pF: a corner of
1.6 kHz (2.3 kHz at rhigh's and the MIM's low ends, under the 4 kHz the review asked for, C1);
XSG (nmos 2/0.13 um) across XRG, its gate on the new port SEARCH.

| L(1 MHz), dBc/Hz | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| total | -91.1 | -109.3 | -95.2 | -109.7 | -89.3 | -108.1 |
| core: tail gate chain (XB7, reference, and the filter) | -91.2 | -124.9 | -95.3 | -123.4 | -89.3 | -123.6 |
| core: tail (XMT, XCS) | -115.5 | -115.2 | -119.8 | -119.6 | -112.7 | -112.2 |
| core: pairs and vbp's bias | -113.7 | -113.3 | -114.4 | -114.2 | -113.2 | -112.5 |
| varactors (their taps) | -114.7 | -114.9 | -112.8 | -113.3 | -114.0 | -115.4 |
| coil | -123.0 | -122.9 | -121.9 | -121.7 | -123.6 | -123.2 |
| white only | -112.5 | -111.9 | -113.3 | -113.0 | -111.6 | -110.5 |

The chain is cut by 34/28/34 dB at 1 MHz; what is left misses -112 by 2.7/2.3/3.9 dB, set by
the pairs' white noise (-113.3/-114.2/-112.5 alone), the tail's own noise (its flicker and its
thermal noise at baseband; -115.2/-119.6/-112.2) and the varactor taps' thermal noise
(-114.9/-113.3/-115.4). The jitter budget at tt: see doc/noise_budget.md.

Open with this attempt (the review's C3): XMT's gate leakage (tunnelling, 0.6-4 nA over
ss-ff, 20-30 % more at 125 C than at 27 C) flows through XRG once SEARCH falls, and ptf settles
1.3/2.7/4.2 mV above pt at ss/tt/ff (5.3 mV at ff and 125 C; benches/osc_gate.sp), with a time
constant of about 100 us: the tail loses about 1-5 % of its current and the tank rises by about
1/5/11 MHz at the same VCTRL after lock, which the loop takes up as 8-9/39-47/87-99 mV of VCTRL
(doc/vco.md, section "Tail gate filter"). At ff a word that the search leaves below about
37-40 % of VREG would cross vwin's 27 % after lock. Attempt 3 below tried to cancel it.

## Attempt 2: the varactor tap th quieter (XRTH 50 -> 10 kohm, XCTH 0.3 -> 6 pF; rejected)

The tap's thermal noise through section h's FM was the next source at 1 MHz. A fifth of the
resistance with twenty times the capacitance keeps the tap's corner near 2 MHz (2.36 MHz read)
and its time constant (about 75 ns), with a fifth of the noise. On attempt 1 (a tree copy,
osc_fm.sp's th step raised to 1 uA for a 10 mV move), at attempt 1's lock point at tt:
L(1 MHz) -110.4 dBc/Hz (from -109.3), the varactors -119.9 (from -114.9), pushing +2.8 MHz/V
(from -45.1: the gates' rectified current moves th five times less). But the grid (benches/osc.sp
at each corner, the same copy) moved Kvco's shape: max/mean over the lock bands 1.16/1.27/1.15
at tt/ss/ff (attempt 1: 1.11/1.19/1.14), over the row's 1.2 at ss, and the lock bands' largest
Kvco 140.8/143.6/144.5 MHz/V (131-134 with attempt 1): the rectified shift of th that 50 kohm
gave was part of section h's centring. Overlap 1.39/1.15/1.54 %, windows 100 %, start-up 2.72/
2.12/3.28. Rejected: a row made worse. A next round would re-centre section h (its tap's dc
or its size) with the quieter tap.

## Attempt 3: a leak out of ptf to cancel XMT's (rejected)

A thin-oxide nmos with its gate on ptf and the rest on VSS: its tunnelling out of ptf, per um2,
is 2.1/1.9/2.5 times a pmos gate's at 0.5 V at tt/ss/ff (an op of 100 um2 of each, 27 C), so
about 250 um2 would cancel XMT's 720 um2 at 27 C. With 20/25/30 x 10 um on attempt 1 (op of the
loaded tank, SEARCH low, band 8, VCTRL 0.5 V), ptf - pt read (mV):

| nmos | tt 27 C | tt 125 C | ss -40 C | ss 27 C | ss 125 C | ff -40 C | ff 27 C | ff 125 C |
|---|---|---|---|---|---|---|---|---|
| none | 2.74 | 2.58 | 1.95 | 1.69 | 1.25 | 4.20 | 5.17 | 5.27 |
| 20 x 10 um | 1.01 | -1.66 | 1.80 | 1.37 | 0.34 | 0.24 | -1.97 | -10.9 |
| 25 x 10 um | 0.58 | -2.70 | 1.76 | 1.29 | 0.11 | -0.71 | -3.66 | -14.5 |
| 30 x 10 um | 0.15 | -3.74 | 1.72 | 1.20 | -0.12 | -1.66 | -5.32 | -18.0 |

The nmos's leak grows far faster with temperature and with ptf's level (ptf 0.41-0.58 V over
the corners) than XMT's: at ff and 125 C it over-corrects three times. Rejected. Left open: a
smaller XRG with more MIM at the same R C^2 (the offset goes with R, the resistor's noise in the
jitter band with 1 / (R C^2)), for example 1 Mohm and about 70 pF. Taken after attempt 3:
1.0 Mohm and 73 pF at ptf, offset 2.69 mV at ff and 125 C (was 5.3), jitter at tt 0.673 ps
and L(1 MHz) -109.2 dBc/Hz (was 0.664 and -109.3; working tree after commit 8a93618).

## Status

Unmet after three attempts: L(1 MHz) <= -112 dBc/Hz. Best kept figures: -109.3/-109.7/-108.1
dBc/Hz at tt/ss/ff (attempt 1); attempt 2 reached -110.4 at tt but broke Kvco's max/mean at ss.
Next sources in order: the pairs' white noise (-113.3/-114.2/-112.5 alone: an architecture
matter, the pmos pair's triode noise near the swing's top, doc/vco.md "What sets it"), the
tail's own noise (a larger XMT for its flicker; its thermal noise at baseband goes with its gm,
that is with the headroom a degenerated tail would need), the varactor tap with section h
re-centred (attempt 2). Open: the leakage offset's drift after lock at ff, halved by the
1.0 Mohm value (about 5 MHz and 45-50 mV of VCTRL at ff, scaled from the 2.0 Mohm run, not
run again).
