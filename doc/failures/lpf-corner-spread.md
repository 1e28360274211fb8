# lpf: the pole windows leave nothing for the varactor

Seen: the architecture's windows (p1 1.8-2.8 MHz, p2 3.2-5.5 MHz over corners
and VCTRL) are as wide as the kit's RC spread: between ss (rppd wcs at 125 C,
cap_cmim wcs) and ff (bcs at -40 C) every RC product moves by 1.536 (rsh
286/234 ohm/sq, tc1 170 ppm/K, C +-10 %), against a window of 2.8/1.8 =
1.556. That leaves 1.3 % for everything else: the varactor's capacitance at
VCTRL (130-500 fF over 15-85 % of VREG on the loaded tank at tt, band 8),
the detector's driver resistance in series with R1 (0.10-0.16k over the mos
corners) and vwin's input (about 0.1 pF). p1 misses at both ends.

Attempts:
1. Hand search over the two-section RC (R1, C1, R2, C2, varactor 130-500 fF,
   ideal source): the margin grows as the impedance falls; both windows hold
   only at R1 0.5k with C1 132 pF and C2 4.3 pF (0.09 mm2 of MIM, 0.5 mA from
   the detector at 50 %). R1 1k: -0.5 %; 2k: -1.7 %; 4k: -4.6 %.
2. Simulated at R1 2k with an ideal source (rppd and cap_cmim at the three
   corners, varactor 130 and 500 fF, 35 fF for vwin and wire), C1, C2 and R2
   searched: best -1.3 % (p1 1.78-2.84 MHz).
3. With the detector's driver in series: at 4/10 um (0.26k at tt, 0.33k at
   ss, 0.19k at ff) p1 fell 10 % and its spread widened (ss/ff 1.64); at
   8/20 um (0.13k, 0.16k, 0.10k) and vwin's real input, C1, C2 and R2
   searched again: p1 1.747-2.860 MHz, p2 3.356-5.483 MHz over corners and
   VCTRL 15-85 %.

Best figures (benches/lpf.sp, R1 2k, C1 26.1 pF, R2 19.3k, C2 2.1 pF + vwin):
p1 1.747 MHz at ss with 500 fF (-2.9 % of 1.8), 2.860 MHz at ff with 130 fF
(+2.1 % over 2.8); p2, the 5 MHz transfer (<= 0.367) and the ripple hold.

Cause: a fixed passive filter on rppd and cap_cmim carries the full correlated
RC spread, and the varactor's swing adds to it; the window was sized for the
spread alone.

Fix: none within the architecture: unmet, best figures above. Options: widen
the p1 window by the varactor's share (about +-3.5 %), a larger last C
(halving R1 again costs 0.25 mA from VREG and twice the MIM), or a trim of
R1/R2 from a one-time RC measurement.
