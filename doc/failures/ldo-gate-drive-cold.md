# ldo: no regulation at ss and -40 C; crossings miss the settling and the levels

Seen: benches/ldo.sp at the crossings (`python3 benches/deslo.py deck
benches/ldo.sp --corner ss --temp -40`, `--corner ff --temp 125 --vdd 1.14`,
`--corner ss --res bcs --cap bcs --hbt bcs`, `--corner ff --res wcs --cap wcs
--hbt wcs`; blocks of commit 17b5be2):
- ss, -40 C: vreg_0ma_v 0.327 V with iq_ma 0.78, vreg_12ma_v -2.16 V, no
  unity-gain crossing in any loop-gain case, no vreg_settle_us. The start-up
  alone on the corner's supply at 6 mA (build/run/ldo2, su2.sp) ends at VREG
  0.928 V with X at 0.018 V and the gate at 0.571 V: the amplifier's output is
  on the floor and the follower cannot take the gate lower.
- ff, 125 C, 1.14 V: vreg_0ma_v 1.038 V (over 1.03), pm_deg 33.8, no
  vreg_settle_us; PSRR dc / 10 MHz 15.0 / 5.7 dB.
- ss with bcs R, C and hbt: vreg_vmin_12ma_v 0.961 V, pm_deg 42.2, no
  vreg_settle_us; PSRR dc / 10 MHz 5.3 / 4.0 dB.
- ff with wcs R, C and hbt: levels in the band, pm_deg 31.0, no
  vreg_settle_us; ripple_5mhz_gain 0.104.

Cause (ss, -40 C): the pass gate can go no lower than the PMOS follower's VSG
above X (about 0.57 V with cold slow threshold), and the 4000 um pass device
then cannot carry 6 mA at 0.2 V of drop; the loop is open with X on VSS. The
same limit sets VREG at 1.12 V and ss (ldo-psrr.md, attempt 3). The other
crossings were not examined beyond the figures above.

Fix: not yet. A gate driver that reaches 0.2-0.3 V (an NMOS pull-down in
parallel with the follower, driven from the amplifier, or the follower's
well biased apart from its source) or a larger pass device; the larger gate
then lags VDD more (ldo-psrr.md, attempt 3).

Third round (ss -40 C; each variant run with the variant in place of the cell,
in build/run/ldo3, not committed; "alone" is the cell with an ideal VREF of
0.9 V and VDD 1.14 V, then 1.12 V; the quick bench is benches/ldo.sp without
the noise and transient parts):

What it needs: the 4000/0.13 um pass at ss -40 C carries 12 mA at VSD 0.12 V
with the gate at 0.50 V and 6 mA at 0.54 V (VDD 1.12 V; at tt 0.61 / 0.65 V).
The follower puts the gate at X + 0.56 V (40 uA, 20/0.13 um); 80 um gives
X + 0.51 V, and its well on X (forward-biased by its VSG) X + 0.54 V at
X = 0.1 V with 80 um: not low enough with X at its floor.
The cell alone: 0.991 V at no load, 0.584 V at 12 mA (gate 0.554 V, X 0.5 mV).

A second fault, in the bench: at ss -40 C the operating point does not converge
(gmin and source stepping fail in the bias's pnp) and ngspice falls back on a
transient operating point that takes the enables' PWL values at t = 0, both
low: the 0.327 V of the second round was the cell disabled, not a state of
the loop. The bench now sets the enables' PWLs high for its dc and ac parts
and gives VREF and VREG a first guess; the operating point at ss -40 C still
fails at one of its steps, and the run ends with an error (no figures)
instead of a false level. At tt the figures are those of the cell before,
to the last digit.

Attempts at the gate drive:
1. An NMOS pull-down on the gate mirrored 5 : 1 from the VREF side's output
   copy (D4): 25 uA at balance, 50 uA at full imbalance against the 40 uA
   source. Alone at ss -40 C: 0.995 / 0.984 / 0.979 V (0 mA, 12 mA,
   12 mA at 1.12 V). Quick bench: pm_deg 25.0 (tt), 56.5 (ss), 15.6 (ff);
   10 MHz rejection at tt 5.3 dB (was 12.4). The unfiltered current path
   doubles the loop's gain above the lag zero while the follower runs at
   15 uA. Not kept.
2. A pull-down that acts only with X near VSS: a PMOS pair (X against VSS,
   6 uA tail, the X side 4 x wider) into an NMOS diode mirrored 28 : 1 onto
   the gate. Alone at ss -40 C: 0.992 / 0.989 / 0.986 V; tt, ss, ff levels
   as before or closer to 1 V. Quick bench at ss: 1 / 5 / 10 MHz rejection
   5.7 / 1.0 / 0 dB (was 6.9 / 6.1 / 5.0), at 1.12 V 5 MHz -1.4 dB; tt
   pm_deg 48.4, ff 31.5. At 125 C the pair's X side carries 0.6 uA at
   X = 0.23 V, so the pull-down takes 21 uA of the follower's 40 uA and the
   gate lags VDD more (the same loss as the larger pass of the second round).
   Not kept.
3. The same pair with equal sides, an 8 uA tail and 40 : 1: alone at ss
   -40 C 0.991 / 0.985 / 0.982 V; the pull-down still takes 12 uA (tt) and
   15 uA (ss) at 12 mA and 1.12 V; quick bench at ss 1 / 5 / 10 MHz 12.4 /
   2.7 / 0.2 dB. Not kept.

4. The rectified difference (a copy of the FB side's output current, 1.1 x,
   taken from a copy of the VREF side's; the excess into an NMOS diode
   mirrored 8 : 1 onto the gate; 10 uA more): alone at ss -40 C 0.991 /
   0.963 / 0.956 V, so not enough pull-down at this sizing, and 6-7 uA in
   the pull-down at tt, ss and ff (12 mA, 1.12 V), from the output copies'
   drain voltages differing from X's. Only the operating points were run.
   Not kept.

Fix: not yet; unmet at ss -40 C (best: attempt 3, VREG 0.982 V at 12 mA and
1.12 V, but it costs the hot corner's rejection above 1 MHz). What the pull-down
needs is zero current while X is in range: the excess of the VREF side's
output copy over the FB side's (a rectified difference, zero unless X sits on
its floor), about 10 uA more; or the NMOS follower pass, whose gate has the
whole pumped rail above it.

Fifth round (doc/failures/ldo-gate-drive.md): the follower is gone; an NMOS common-source
stage into a PMOS diode drives the gate, which now reaches 0.50 V. The cell alone at ss, -40 C,
with an ideal 0.9 V VREF: 1.008 V at no load and 0.997 V at 12 mA, at 1.14 and 1.12 V (was 0.991
and 0.584 V). The whole bench there still stops in the bias's operating point (its pnp), so no
figure of the full bench at that crossing.
