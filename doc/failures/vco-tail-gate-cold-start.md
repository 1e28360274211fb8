# vco: the tail gate rode VREG up at start-up, and the band search began before the tank ran

**Seen.** benches/osc_start.sp (bias, regulator and loaded tank on transistors from a 10 ns VDD
ramp; EN_BIAS 70 ns later, EN_LDO 1.0 us after it; SEARCH high from reset, band 8, VCTRL at half
of VREG, 1 kohm on VREG, 1 fC into TP every 50 ns), this bench on the tree of commit 40a9da0, `python3
benches/spice.py benches/osc_start.sp --corner C [--temp -40]`:

| corner | XMT's vsg at the first window (2.0 us after EN_LDO) | settled vsg | EN_LDO to a 0.3 V swing |
|---|---|---|---|
| tt | 0.398 V | 0.508 V | 2.18 us |
| ss | 0.239 V | 0.497 V | 3.81 us |
| ff | 0.481 V | 0.493 V | 1.28 us (90 % of the swing at 1.67 us) |
| ss, -40 C, 1.14 V | 0.255 V | no dc point (the bias's state without current) | 4.25 us |

The model, its oscillator started that long after EN_LDO (no CK before it; `python3 model/run.py
bench --corner ss --blocks FILE`, the block figures of `python3 model/run.py bench --corner ss` on
the working tree that became commit bb8ad13, with osc_start.run_us replaced): with the ss start (3.81 us) no cold start locks within
its run (word 0.58 ends on band 3 at 33.1 % of VREG, 0.368 on band 3, 0.789 on band 3), and with
the ss, -40 C start (4.25 us) the same; cold_start_us = inf in both.

**Cause.** XCG1-XCG9 (68 pF) tie ptf to VREG, so when EN_LDO brings VREG up from 0 V the tail
gate rides up with it and XMT's vsg starts near 0 V. With SEARCH high XSG joins ptf to pt, but
XB7 only sources current into pt: the one pull-down was XN4's reference current, 9-15 uA into
73 pF, about 0.1-0.2 V/us. Every oscillator deck started with VREG already up and ptf held at
pt, and the model's oscillator ran from time zero, so no run had the tank start with its
regulator.

**Fix.** A pull-down that works while the tail is starved and stops near its bias: XB8 (half
of XB7, its gate at ptf) against XN6 (0.8 of XB8's share of the reference); while XMT's gate
drive is short, their node e falls, an inverter on VREG raises eb, and XH1 (in series with XH2 on
SEARCH, so never in lock) pulls pt, and ptf through XSG, down at about 3 mV/ns; it lets go about
10 mV short of the bias, where XB7's diode takes over. It acts on pt, not on ptf: an off NMOS
leaks up to about 200 nA at ff and 125 C, which on ptf's 1 Mohm would be 200 mV. The dc point,
the filter and its noise are unchanged. A longer fixed wait in the sequencer was not taken: the
start time rests on the mirror's current over the corners.

After, the same bench on the tree of commit bb8ad13:

| corner | EN_LDO to a 0.3 V swing | 90 % of the swing | vsg at the window less the settled | ptf - pt at the window |
|---|---|---|---|---|
| tt | 0.116 us | 0.122 us | +0.70 mV | -0.03 mV |
| ss | 0.171 us | 0.177 us | -1.54 mV | +0.41 mV |
| ff | 0.085 us | 0.087 us | +0.88 mV | -0.10 mV |
| ss, -40 C, 1.14 V | 0.263 us | 0.264 us | no dc point (vsg 0.5835 V) | +0.42 mV |

The model with these starts (the same block figures): cold start 9.07 us at ss with its own
start (0.171 us, that same run), and 9.07 us
with the ss, -40 C start (0.263 us), lock points 41.7-55.4 % of VREG.

At ss the pull-down takes ptf from 0.90 V to 0.53 V in about 130 ns after VREG is up, and the last
8 mV settle through XSG (weakly on at ss: a time constant near 1 us) well inside the window.
