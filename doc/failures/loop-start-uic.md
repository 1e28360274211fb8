# loop bench: the whole loop's start without an operating point

Seen: `make loop` at a word the bench had not run before (tt) found no DC point
for the whole loop (gmin and source stepping failed) and its pseudo-transient
start ran past 20 minutes; at ff the same start gave NaN in the bias's pnp
(the note on the loop's DC point at ff). The start then was a .nodeset from the
loop's two halves, each solved alone, with bench switches holding nets.

Cause: the whole loop's DC point has no easy Newton path (cross-coupled tank,
balanced CML latch, TSPC dynamic nodes, detector and register latches,
self-biased bias and regulator at once); a .nodeset from the halves only helps
where their points sit near the whole's.

Fix: no operating point of the whole loop. The run starts with uic from
initial conditions on every node: the regulator and bias from their own
operating point at the loop's load (benches/loop_supply.sp), the loaded tank
from its run at the lock point (loop_tank.sp), the divider path, detector,
comparator and level shifters from their run on an ideal clock of the tank's
period (loop_div.sp), the filter from the model. Three things met on the way:

- uic sets the coil's current to zero: the tank's snapshot is taken where the
  coil's current crosses zero (restarted there, the tank alone keeps its
  crossings within 2 ps of the uninterrupted run over 15 cycles; taken at the
  voltage peak, 5.2 mA was lost and the crossings moved 8-10 ps).
- uic also starts the kit devices' inner nodes (PSP and r3_cmc, 2278 in the
  loop) at 0 V and no .ic reaches them: in a 30 ps trial every net jumped by up
  to 1.5 V at the first step and VCTRL fell from 0.396 V to 0.079 V; with the
  regulator left free, VREG ran from 0.998 V to 1.18 V over 8 ns; with the
  bias cell left free inside its held outputs, the tank ran 1 % slow for 10 ns
  after the hold. Every net outside the tank is therefore held at its start
  value for a whole number of CK periods (about 3.5 ns) while the inner nodes
  settle, and let go at the CK phase of the divider's snapshot; the tank runs
  free from the start, and so do the bias core's two pnp emitters (held, the
  first time step fell below 1e-23 s there).
- the divider's run showed that a modulus reaches the divider one period later
  than first assumed: the period after REF edge r holds 8 + C as the modulator
  gave it after edge r - 2 (rank 1 on REF, rank 2 on the next divider edge, the
  MMD reading it during the period after).

A start that hangs cannot hang silently: the run stops after a bounded number
of steps and fails if it has not reached 1.5 ns by then.
