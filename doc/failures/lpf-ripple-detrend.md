# lpf bench: a fitted line took a quarter of the 150 MHz ripple

Seen: the known-answer test of benches/lpf.sp on a plain RC filter driven by
an ideal detector read 0.245 mV of 150 MHz ripple where |H(150 MHz)| times
UP's fundamental gives 0.289 mV; a plain RC deck with a 0..1 V square read
0.217 mV at 80 ns and 0.286 mV at 400 ns without the line taken out.

Cause: the bench took the filter's slow settling out of the last two cycles
with a least-squares line. Over whole periods a sine is not orthogonal to a
line (the integral of t sin(wt) is not zero), so the fit took part of the
fundamental with the drift.

Fix: the drift is taken from the difference of the two cycles' means (zero
for a sine over whole periods), then the fundamental from the DFT. The test
now reads the analytic ripple within 4 %; the bench's ripple at tt rose from
0.262 to 0.291 mV.
