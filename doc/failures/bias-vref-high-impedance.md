# bias: VREF behind 8 Mohm stopped the whole loop's DC point at ff and took 1.8 % at 125 C

Seen: the loop bench's first transistor run at ff (-40 C) found no operating
point ("trouble with xdut.xbias.xqa ... pnpmpa", NaN). Run here on a copy of
the tree at e6a0bd2 (build/run/ldo/loopop2.py: the bench's own half-circuit
nodeset, band 7, VCTRL 0.614 V, VREG held at 1.0127 V, the regulator off, a
20 ps transient so that the transient's DC solve is used):
- bias alone at ff: every ngspice path converges (direct, gmin, source
  stepping, transient op; VREF 0.911 V); bias + ldo alone at ff: converges.
- whole loop, bias as it was: direct Newton, gmin and source stepping fail; the
  transient op ends in NaN at the pnp. Same at 2 Mohm and with an ideal 8 Mohm
  resistor in place of the rhigh; same with the start-up follower and T-switch
  taken off VREF; same with the regulator's off-state nodes held by switches.
- whole loop with VREF an ideal source, or the bias's outputs on dummies: converges.
- whole loop with the filter resistor at 300 kohm: converges at once. At ff
  and 27 C the 8 Mohm bias converges too.
- bias + ldo DC point, VR - VREF across the filter resistor: +0.17 mV (tt),
  +0.28 mV (ff, -40 C), -16.6 mV (ss, 125 C), -15.1 mV (ff at 125 C): 2 nA of
  junction and gate leakage into VREF at 125 C.

Cause: VREF was set through 8 Mohm (corner 0.2 kHz with 103 pF). Its dc value
then hangs on pA-nA of leakage: 1.8 % of the 2 % budget at ss, and at -40 C a
node whose conductance (0.13 uS) is near the leakage conductances of the
regulator's gates, which the whole loop's Newton solve does not get through.

Fix: filter resistor 300 kohm (rhigh 0.5/100 um), corner 5 kHz with the same
103 pF, as the architecture has it. The whole loop's DC point at ff (-40 C)
now converges at once (same probe, blocks of a90a02f). Price: VREF noise at
10 kHz passes the filter at 0.45 instead of 0.02, so the regulator's output
noise at 10 kHz went from 171 to 419 nV/rtHz at tt (bias-vref-noise-corner.md).
