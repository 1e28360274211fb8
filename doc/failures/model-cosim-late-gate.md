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

The same lateness on the divider's threshold (thr) stops the model's divider: in run C of
`python3 model/run.py bench --corner tt --dir build/run/relock/tt_fresh --blocks-out
build/run/relock/blocks_tt.json` the threshold stood at 27318 from 19.19 us while the gated
phase ran on, UP stayed low and VCTRL fell to 0 on band 4, then the count's drift stepped the
band to 7: no lock after the word write, relock_tank_moved_us and lock_flag_error_ppm inf.

**Fix.** Not at the root (ngspice's d_cosim). The model's search count was also wrong (the MMD's
count in the search ran up where the cells count down), which is mended in the deck. Each logic
run is now checked: a closed GATE window of another length than the logic's (24, 64, 128 REF
periods), or the gated phase more than 16 CK periods past the threshold, makes model/run.py run
it again with steps of at most 0.4 ns, and refuse it (ModelError) if it recurs.
