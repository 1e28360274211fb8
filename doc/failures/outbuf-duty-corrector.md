# outbuf: duty at FAR 42-44 %, and a corrector that did not correct

Seen: benches/outbuf.sp at tt: with a plain self-biased input the duty at
FAR was 43.7 % (3.54 GHz). The first duty corrector (a PMOS pair on IB2
comparing the mean of OUT with VDD/2, its output current into the input gate
gp) made it 42.1 %, raised cin_ff from 14 to 23 fF, and left the mean of OUT
74 mV below VDD/2.

Causes: (1) the chain's four inverters do not share one trip point (finger
widths differed) and their rise/fall skew adds up: 50 % at the input
inverter, 46 % at stage 2, 55 % at stage 3, 44 % at OUT. (2) The corrector
drove gp, which carries the full 3.5 GHz swing (0.3-0.9 V): its output
devices left saturation and conducted backwards over part of each cycle, so
the mean current was wrong in sign and size; its 20 um drain loaded the tank
through the MIM. (3) The NMOS mirror diode sat at 0.39 V against 0.6 V at the
output: a channel-length error worth ~15 mV at the input.

Fix: the self-bias resistor is split in two 42 kohm halves with a 54 fF MIM
at the midpoint mp, and the corrector drives mp, a quiet node; the mirror is
1 um / 2 um so its diode sits near 0.55 V; the sense filter is 50 kohm x
0.8 pF (40 ns) so it is the dominant pole (the first try with 20 ns and
0.2 pF at mp rang with a 20 ns period). Equal finger widths (1 um N, 2 um P)
in every stage. Duty at FAR was then 49.6-49.9 % with the mean of OUT within
5 mV of VDD/2; cin_ff back to 11 fF. Later (outbuf-low-swing.md) the tail
was halved to 10 uA and the sense filter doubled to 80 ns (1.6 pF) for
stability at low tank swing: duty at FAR 49.0-49.2 % from 0.3 to 0.5 V peak.
