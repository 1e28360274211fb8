# vco: slow varactor gate bias (20 kohm) drifted and put a doublet near p2

**Seen.** Settling study (build/, one loaded tank, band 8, tt, frequency over
4-period windows). With 20 kohm gate-bias resistors (about 12 ns with the
600 fF on a gate), the frequency drifted by 0.07 % over 20 ns after the kick
and had not settled. After a 0.1 V VCTRL step it crept by a further 0.018 %
with the same time constant.

**Cause.** The varactor is nonlinear, so its mean charge moves with the
swing and the control voltage. Each gate's dc then has to re-settle through
its bias resistor. For the loop this is a pole-zero doublet in
VCTRL -> frequency at 1/(2 pi 12 ns) = 13 MHz, next to the filter's
p2 (9-12 MHz). A 3 ns start-up pulse cannot remove it.

**Fix.** Gate-bias resistors sized for the same 3 ns on both sections (4.9 and 5.9 kohm in the final sizes),
so both sections have about 3 ns and the doublet sits near 50 MHz, 5x above
p2. They cost about 5 % of the tank's Q. Measured after the change: 0.05 %
start-up drift, settled in about 8 ns; the step creep is about 0.014 % at
+1.8 ns and 0.007 % at +3 ns. The benches wait accordingly (osc.sp holds
each point 3 ns; osc_point.sp waits 15 ns).
