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
