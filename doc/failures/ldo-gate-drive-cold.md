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
