# ldo: error amplifier noise above budget below 1 MHz

Seen: benches/ldo.sp at tt, VREG noise at 6 mA (bias included):
- current-mirror OTA, all branches 5 uA, 4/1 um mirrors: 187 / 66 / 38 / 37
  nV/rtHz at 10 k / 100 k / 1 M / 2 MHz. Per-device .noise: the four mirror
  devices gave 75-83 nV/rtHz each at 10 kHz, the input pair 37.
- input pair 20 uA per side (80/2 um), 1 : 4 output mirrors with 1.5-3 um gates:
  86 / 37 / 31 / 31, but the mirror poles (about 30 MHz) took the phase margin to
  24 deg at 12 mA, where the loop's unity gain is 28 MHz.
- the same with 0.5 um loads and 8/1 um output mirrors (the state of the cell):
  171 / 59 / 33 / 31 nV/rtHz; margin 45.8 deg.
(An intermediate try had 1.5 um loads with Vsg 0.57 V: the input pair sat at
VDS 45 mV, in triode, and everything got worse; loads widened for Vov 0.14 V.)

Cause: the loop needs about 25 MHz of unity gain at 6-12 mA (for supply
rejection) and so mirror poles above about 150 MHz, i.e. short gates, whose
flicker noise then dominates up to about 1 MHz. The 1 : 4 output mirrors needed
for G_m = 0.15 mS carry noise that refers to the input as 4kT gm_o / G_m^2.

Fix: not yet. Unmet: 10 kHz-1 MHz (about 171-33 nV/rtHz against 35). Options:
a larger G_m with a larger lag cap (R_Z / 4, C_Z x 4: output-branch noise
halves), chopping the input pair, or a preamplifier with long-gate loads ahead
of a fast low-gm stage; each costs quiescent current (now 0.184 of 0.2 mA).

Second round: with the VREF filter at 5 kHz (bias-vref-high-impedance.md) the
output noise at 6 mA is 419 / 62 / 35 / 32 nV/rtHz at 10 k / 100 k / 1 M /
2 MHz (tt), 468 / 123 / 75 / 68 (ss), 444 / 49 / 24 / 22 (ff) (benches/ldo.sp
at each corner). Below 100 kHz the bias's VREF now dominates; above, the
amplifier as before. Unmet.

Third round: a second VREF pole inside the regulator (VREF through 600 kohm
rhigh to the amplifier's input, thick-oxide MOS capacitor to VSS, a PMOS switch
shorting the resistor while EN is low so that the node is at VREF when the
regulator starts; the loop gain then read across the switch, the bench's own
figure being meaningless behind the filter). With 500 pF (530 Hz) the output
noise at 6 mA was 154 / 55 / 35 / 33 nV/rtHz at 10 k / 100 k / 1 M / 2 MHz at
tt (419 / 62 / 35 / 32 without); with 150 pF (1.8 kHz) 172-181 / 63 / 35 / 32
(tt), 316 / 117 / 67 / 60 (ss), 146 / 47 / 25 / 23 (ff). The remainder at
10 kHz is the amplifier's output branch (XMP3, XMP4, XMN5, XMN6 lead the
per-device .noise list) and its loads. Not kept: while EN is low the switch
hangs the filter capacitor on VREF during the bias's start-up pulse; at ss and
VDD 1.12 V the bias's follower then left VREF at 0.835 V (4 um switch: the
node lagged and shared its charge) or 0.932-0.942 V (12-40 um switch: the
follower overshot with the extra load), and VREG did not settle. A start-up
buffer of its own in the regulator (a few hundred uA for 0.5 us into 150 pF)
was not built. Unmet; best 154 / 55 / 35 / 33 nV/rtHz at tt (not committed),
committed 398 / 63 / 35 / 32 (tt), 453 / 119 / 72 / 66 (ss), 423 / 50 / 24 / 22
(ff) (`python3 benches/deslo.py deck benches/ldo.sp --corner C`).

Fifth round (doc/failures/ldo-gate-drive.md): 397 / 49 / 25 / 23 (tt), 385 / 62 / 34 / 32 (ss),
433 / 42 / 20 / 18 (ff) nV/rtHz at 10 k / 100 k / 1 M / 2 MHz (`python3 benches/deslo.py deck
benches/ldo.sp --corner C`, working tree after commit 8219f49). Lower than before everywhere but
10 kHz at ff (433 against 423): there VREF's noise dominates and the divider's gain on it rose
from 1.111 to 1.131 to hold VREG at ss. Unmet (<= 35) at 10 and 100 kHz.
