# lpf: the oscillator loads VCTRL with more than the 100 fF assumed

Seen: the first cut of lpf was centred for a 100 fF varactor with a 2x
margin (last C 0.64 pF: p1 5.22, p2 10.41 MHz at tt). A scratch .ac on
blocks/vco.spice + blocks/coil.spice at tt (band 0, at its operating point,
not oscillating) measured 300, 291, 257, 68 and 56 fF at VCTRL = 0.15, 0.25,
0.5, 0.75 and 0.85 V. A scratch transient on the loaded tank (blocks/tank.spice,
band 8, oscillating, VCTRL ramped 20 mV up and down) gave 109 fF at 0.25 V
and 385 fF at 0.5 V, and a negative value at 0.75 V: the oscillating load
was not settled in 85 ns and that estimate is not trusted. With 300 fF the
first cut's p1 fell to 4.26 MHz (benches/lpf.sp --set cvar=300f), outside
its window.

Cause: the varactors have their source and drain on VCTRL and their gates
ac-coupled to the tank with a 3 ns bias network, so from VCTRL they look like
their full gate capacitance (Cox 128-147 fF each, four of them) wherever the
channel is formed, falling as VCTRL rises.

Fix: lpf recentred over a 50-300 fF varactor (R2 35.2k, C1 5.75 pF, C2
0.385 pF): benches/lpf.sp at tt gives p1/p2 5.80/11.45 MHz at 50 fF and
4.69/9.32 MHz at 300 fF, ripple 1.21-1.83 mV. The tank worker's large-signal
figure for the capacitance at VCTRL, once measured, should replace the range;
a wider range would need a larger last C, so a smaller R1 and more detector
current than its 0.1 mA budget.

Later: the loaded tank's own bench (benches/osc_point.sp, band 8, tt) prints
cvctrl_ff about 500, 330 and 130 fF at 15, 50 and 85 % of VREG. The filter
was redesigned for the new pole windows with that range in its last C
(benches/lpf.sp takes cv15, cv50, cv85); the poles' spread is in
lpf-corner-spread.md.
