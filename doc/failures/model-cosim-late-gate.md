# model: a search window one REF cycle long in the co-simulation

**Seen.** Run A of `python3 model/run.py bench --corner tt --dir build/run/model/tt5 --blocks
build/run/model/blocks_tt4.json`: GATE stood high for 65.0 REF periods in the first search
window (band 8), against 64 in Icarus for the same logic; the other windows of that run and all
windows of the other five runs at tt and ff were exact. The band-8 count read 1.6 % fast.
ngspice printed "XSPICE time is behind vtime" at the window's end (cosim at REF edge 529,
analog time 0.4 ns before it).

**Cause.** d_cosim: when the analog step has passed the logic's output time by more than the
output delay (1 ps) and the step cannot be cut back, the output goes out late, here on the next
REF edge. A REF-edge counter added to the wrapper (build/run/relock/dbg) counted every edge
once, and with it the same run's window was 64 cycles: the lateness follows the step sizes.

**Fix.** None in the deck yet. The model's own search count was also wrong (the MMD's count in
the search ran up where the cells count down, fixed in model/deslo_loop.spice), which is mended.
The runs' window lengths should be checked against the logic's schedule and a run with a late
window repeated or refused.
