# mmd bench: one period fewer judged at ff

Seen: the mmd bench at ff printed no wrong_moduli: both runs (2.0 and
1.77 GHz) found 15 OUT edges and judged 7 periods each where the bench asked
for 8; tt and ss judged 8. A copy of that bench printing every OUT edge
(`python3 benches/deslo.py deck build/run/divider/mmd_old/mmd_old.sp
--corner ff`, the bench as of e6a0bd2) put the last two edges at CK periods
154.68 and 162.68.

Cause: the bench, not the block. Each modulus was held from a P step for
N + 9 CK periods and one period had to start 8 or more CK periods after the
step; the last modulus (12, held from 149.3) had only the start at 162.68,
whose period ends at 174.68, after the run's end at 170. The cells started
from the DC operating point (no start state set), which differs by corner,
so where the edges fell against the fixed P steps, and whether the last
period fitted, depended on the corner.

Fix: the bench sets the cells' start state and the gate's second latch (.ic), so the first OUT edge
comes on the same CK edge at every corner (edge 6), and changes P every
period, two CK periods after the edge that raised OUT (where mod_reg rank 2
changes it), so that the ten periods 11 8 15 8 9 14 10 13 11 12 follow each
other; a period that is missing counts as wrong, and so does a start on
another CK edge. It drives CK and CKB from the /2's output stage, P from
rank 2's output stage, and loads OUT with retime, DIV with the detector's
input and a level shifter, S with level shifters. One run at 2.0 GHz (the
row's frequency; 1.77 GHz is the lock's, run by the hand-off bench)
instead of two: 1 minute at tt against 2.3.
Runs `python3 benches/deslo.py deck benches/mmd.sp --corner tt|ss|ff`:
wrong_moduli 0 of 10 at each.
