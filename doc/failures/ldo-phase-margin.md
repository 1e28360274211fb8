# ldo: phase margin under 45 deg at ss (no load) and ff (12 mA)

Seen: benches/ldo.sp, pm_deg 52.4 / 34.8 / 33.2 deg at tt / ss / ff: at ss the
least margin is at no load (unity gain 218 kHz), at ff at 12 mA (unity gain
32 MHz).

Cause: the loop's unity gain spans about 150 : 1 between ss with no load (the
pass device at 70 uA and 125 C, gm about 2 mS) and ff at 12 mA (saturated,
gm about 250 mS). The lag network's zero (R_Z 11 kohm, C_Z about 36 pF,
400 kHz) must sit below the first crossing, and the gate pole (40 uA follower
into the 4000 um gate, about 50 MHz) above twice the second. More output
capacitance lowers both crossings, so the zero must then go lower, and a larger
C_Z slows the start-up preset (ldo-startup-integrator.md).

Attempts (ldo alone unless said; variants run with `python3 benches/deslo.py
deck` with the variant in place of blocks/ldo.spice, build/run/ldo2):
1. 2 nF of thick-oxide MOS capacitance under the MIM, C_Z x 4, R_Z 16.5 kohm,
   tail 30 uA, follower 40 uA from a halved bias line, 5000 um pass: 62.1 /
   49.6 / 51.4 deg, met at all three; VREG then did not settle to 1 % within
   2.1 us (ldo-psrr.md, attempt 2). Not kept.
2. No MOS capacitor, C_Z x 1.4, tail 30 uA, bias lines halved, whole bench:
   54.3 / 40.9 / 36.9 deg, settles 1.27 / 0.99 / 1.00 us, quiescent 0.170 /
   0.149 / 0.198 mA; but the 5 MHz transfer rose to 0.191 / 0.559 / 0.120 and
   the noise at 1 / 2 MHz to 40 / 37 nV/rtHz at tt (0.175 / 0.516 / 0.109 and
   35 / 32 with the committed cell). Not kept: weaker elsewhere.
3. Attempt 2 with 0.6 nF of MOS capacitance and C_Z x 2: 54.9 / 38.4 / 51.2
   deg; VREG at ss and 1.12 V not settled within 2.1 us. Not kept.
4. The committed currents with 0.6 nF and C_Z x 1.4: 49.5 / 33.1 deg at tt /
   ss; at ff the 1.12 V, 12 mA operating point came out at VREG -2.15 V (a
   second dc solution), no margin read. Not kept.
5. Follower 32 uA from 40u/0.13 um, divider 40 uA, tail 40 uA: 45.4 / 37.2 /
   25.4 deg and the start-up preset no longer matched (not settled). Not kept.

6. C_Z 1.4 times larger alone (4000 um2, zero near 280 kHz), whole bench:
   52.6 / 40.5 / 33.4 deg (52.1 / 34.8 / 33.1 before, bias of this round);
   settles 0.88 / 1.01 / 0.78 us (0.80 / 0.82 / 0.62); the price is 0.3 dB of
   rejection at 1 MHz (16.5 / 6.4 / 20.3 dB against 16.9 / 6.5 / 20.6) and 1-2 %
   more noise at 100 kHz. Kept: six degrees at ss for a few tenths of a dB.

Unmet. Committed (with the bias's kick-leakage fix, bias-supply-headroom.md):
52.9 / 40.7 / 33.4 deg (`python3 benches/deslo.py deck benches/ldo.sp
--corner C`).
Meeting it needs either more follower current (the gate pole; quiescent is
already at 0.216 mA at ff) or a load-tracking compensation (lag zero or
amplifier current following the pass current).

Fifth round: the bench's loop gain was read from an ac source in series with VREF, which also
moves the amplifier's common mode and bias line; read by two current injections (into FB and
into VREG) the committed cell had 46.0 / 40.4 / 29.1 deg (tt / ss / ff, least over 0, 5, 6, 12 mA
at the corner's VDD and 1.12 V), not 52.9 / 40.7 / 33.4. The cell of doc/failures/ldo-gate-drive.md
has 52.6 / 54.6 / 52.0 deg on the same bench (`python3 benches/deslo.py deck benches/ldo.sp
--corner C`, working tree after commit 8219f49): met.
