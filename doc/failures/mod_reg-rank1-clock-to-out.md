# mod_reg: rank 1 clock-to-out over 0.2 ns at ss

Seen: a bench of mod_reg alone (benches/rank1.sp: REF and C from logic
inverter pairs at VDD, DIVCK from retime's QD stage, P into the cells' P
inverters), worst edge over three bits: 216.7 ps at ss against the budget of
0.2 ns (`python3 benches/deslo.py deck benches/rank1.sp --corner ss`); the
hand-off bench, which averages bit 0's edges, had printed 195.4 ps.

Cause: the falling output is three stages after REF: stage 2 falls (81 ps
from REF at VDD/2), the stage-3 pmos (1.5 um) lifts its node (77 ps more),
the output nmos (0.5 um) pulls the output down (55 ps more). The rising
output, through the stage-3 nmos stack, took 115 ps.

Fix: stage-2 stack 2.5 um (was 1.5), stage-3 pmos 2.5 um (was 1.5), output
nmos 1.5 um and pmos 0.8 um (were 0.5 and 1). About 3 um more gate on REF
over the three bits. ss: 191.5 ps; tt, ff and the crossings in the report.

## Second round: 251.7 ps with slow devices at -40 C

Seen: benches/rank1.sp at the crossing outside CI (`python3 benches/deslo.py
deck benches/rank1.sp --corner ss --temp -40`), cell as fixed above: rank 1
251.7 ps against 0.2 ns (rank 2 453.8 ps). At VREG 1.0 V and -40 C the slow
devices have little overdrive, and each of the three stages after REF costs
more than at ss (125 C), where the same edge takes 191.5 ps.

Attempt 1 (kept): rank 1 ends at its third stage. The output inverter is gone
(XRkJ, XRkK), so rank 1's output r1_k is the TSPC's stage-3 node and carries D
inverted. Rank 2's slave input clocked inverter now takes the master's node ma
(= D) in place of mb, so Q keeps D's polarity. Rank 1's falling output is one
stage after REF, its rising output two. The stage-3 node drives 0.9 um of
rank-2 gate, where the removed inverter was 2.3 um. The gates on REF are the
same devices, so REF's load is unchanged. The stage-3 node is dynamic while REF
is low, as before, when it held the inverter's gate. Rank 2 samples it at DIVCK
rising, 3 ns after REF, while REF is still high and the node is driven.

| run | rank1_tcq_max_ps | rank2_tcq_max_ps |
|---|---|---|
| ss, -40 C | 251.67 -> 185.44 | 453.78 -> 452.38 |
| tt | 154.52 -> 114.79 | 329.93 -> 329.54 |
| ss | 191.45 -> 144.47 | 424.70 -> 424.35 |
| ff | 120.04 -> 88.25 | 256.32 -> 256.19 |

benches/modreg.sp (`python3 benches/deslo.py bench modreg --corner C`), before
-> after:
- wrong_moduli_7, wrong_moduli_93 and handoff_wrong_moduli are 0 at tt, ss and
  ff, as before.
- judged_periods 7 and 7, and lag 1 and 1, as before.
- rank1_tcq_ps 152.3 -> 101.0 (tt), 196.9 -> 131.9 (ss), 113.6 -> 74.7 (ff).
- The divider edges stood where the bench put them: placement_error_pct
  0.0020 -> 0.0022, 0.0116 -> 0.0099, 0.00045 -> 0.0010 (bound 0.1).
- vreg_v 1.00026 -> 1.00032, 0.981432 -> 0.981434, 1.01802 -> 1.01813. The
  regulator's dc run includes the bias, which changed in the same tree
  (bias-startup-crossing.md). In benches/ldo.sp's dc points at ff, VREF moved
  from 0.915059 to 0.915057 V between the two bias cells. The no-load VREG
  moved from 1.02050 to 1.02074 V, the 12 mA one from 1.01553 to 1.01552 V:
  that is the regulator's own no-load solution, not VREF.

Not run here: the planted rank-2 fault of design review R4, which clocks rank
2 from the raw divider edge and must still give handoff_wrong_moduli > 0. That
is signoff's fault run. The model and loop benches were not run with this cell
either.
