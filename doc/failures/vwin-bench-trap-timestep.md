# vwin bench: "timestep too small" on the filter's node under pure trap

Seen: benches/vwin.sp at tt with `.option method=trap` and a 100 ps max step
stopped at 1.434 us ("Timestep too small ... trouble with node xf.n1"), just
after a REF edge on the fast ramp between the taps; the same deck with an
80 ps max step ran through. `option minbreak` did not change it.

Cause: not settled. The node named is lpf's first node, whose 5.1 pF MIM caps
each sit behind the kit's 55 mohm series resistor (a 0.14 ps time constant);
pure trapezoidal integration does not damp such a stiff node, and its local
error estimate can collapse the step. The failure hung on the step size,
which points at numerics, not at the circuit.

Fix: `.option method=trap xmu=0.49` in the three decks (lpf, pfd, vwin):
trapezoidal with a trace of damping. The vwin deck then runs through at
100 ps; the pfd figures moved by <= 0.03 % of T.
