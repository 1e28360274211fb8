# cml_div2: divider sat in its balanced state at 3.0 GHz, 0.2 V peak

Seen: benches/cml_div2.sp at tt with --set amp=0.2: divides_ok_3p0 = 0, CK
made 85 full swings in 200 input cycles instead of 100. A probe from the
operating point showed M = MB and S = SB for 10 ns: the latches never left
their balanced state, and CK sat near 0.7 V.

Cause: the cell was exactly symmetric. With M = MB the divider is at an
equilibrium that only a differential disturbance leaves; a noiseless
simulation has none, and with 0.2 V at 3.0 GHz the small numerical asymmetry
took most of the window to grow. On silicon mismatch and noise start it at
once; in the project's loop and oscillator decks nothing would.

Fix: one master load resistor (XRM2) is 1.3 % longer than its twin, a
designed offset of ~4 mV; the divider now leaves the balanced state within
~2 ns from the operating point at 3.0 GHz and 0.2 V peak.
