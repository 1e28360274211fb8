# pfd: the drawn detector passed no UP pulse at 95 % of T at ss

**Seen.** `signoff run signoff/pfd.toml` on the first drawing (tree of commit
1cc1b00, 2026-12-21): linearity 2.49 % at ss against 1 % (0.166 at tt, 0.063
at ff), pulses_missed 10. At a phase error of 95 % UP never fell: it stayed
at 0.976 V. The schematic had passed at every corner (0.11/0.14/0.08 %).

**Cause.** Magic's extraction put 122 fF of wiring on the detector's nets:
6.1 fF on MA, 9.7 on QB, 7.0 on M, 9.7 on MD, where the gates themselves
load 1-5 fF. REF to UP grew from 714 to 1068 ps at ss. At 95 % the latch is
reset by DIV's pulse and set again by REF's 333 ps later, and its two edge
pulses (each ~320-400 ps wide at ss on the drawn wires) overlap, so Q is low
only ~320 ps and QI ~200 ps. The mux NAND MA (1 um), loaded by the output
NAND's 4 um of gate and its drawn wire, rose only to 0.70 V in that time, and
the pulse died there (probed node by node on the extracted netlist, scratch
runs outside the project).

**Tried.** The three delay inverters at l = 0.13 um instead of 0.18 um (on the
extracted netlist, edited): the edge pulses narrowed from 400 to 320 ps and
the pulse still died at MA (2.52 %, 10 missed at ss).

**Fix.** QI's inverter doubled (1/2 um) and both mux NANDs doubled (2 um) in
blocks/pfd.spice and layout/pfd.tcl (same columns, the diffusions taller; the
area stays 615.1 um2). On the edited extraction first: 0.36 % at ss, no
missed pulse; the redrawn detector's figures are in the README, from the run
that made them.

**Also.** That run printed a linearity figure beside its missed pulses. The
bench now prints none when an UP edge is missing or extra over a point's
cycles, and says so in its log (tests/test_pfd_bench.py holds a stand-in that
swallows the narrow pulses, and one whose edge pulses overlap).
