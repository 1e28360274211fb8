# vco noise: the noise points' operating point failed at tt

**Seen.** `benches/phase_noise.py --corner tt` (lock point of word 0.58: band 8, VCTRL
0.5968 V, VREG 1.0003 V, VREF 0.9019 V; build/pn/lock_tt). The first point's first three
noise runs of `benches/osc_noise.sp` converged; the fourth's operating point failed direct
iteration, gmin stepping and source stepping, and ngspice's transient operating point ran
for 7 minutes without an answer (the run was stopped). A rerun of that point alone
(build/pn/op_v1, op_v2) failed at the first operating point. At ss the same deck had
converged at all 16 points, in 80 s.

**Cause.** Every node of the tank but TP and TN was held at its value in the cycle by an ideal
inductor from a source (a dc feed), the coil's inner nodes m1 and m2 among them. The coil's
own inductors short m1 to TP and m2 to TN at dc, so each closed a loop of inductors and
sources at unequal voltages (the cycle's drop across the winding): a contradiction that the
solver met at some starting points and not at others.

**Fix.** The coil's nodes are not fed (`phase_noise.fed_nodes`; the coil is linear, so its
dc state sets no device's bias). The tt point then converged, and all 16 points took 42 s
instead of 80 (build/pn/ntry_tt_b); tests/test_phase_noise.py checks that the coil's nodes,
the pins and the devices' internal nodes are left out.
