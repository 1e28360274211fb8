# model: relock to 0.789 stays out of lock in a band that cannot reach it (tt)

**Seen.** `python3 model/run.py bench --corner tt --blocks build/run/model/blocks_tt4.json`
(block figures of the tree at 21:00, vwin's from 19:40; run folder build/run/model/tt5):
cold start at 0.368 locks in band 8 (50.5 %); the word step to 0.789 at 16 us takes band 6
from the table, where the fitted tank reaches 3.5367 GHz in no band but 1-4 (band 3 at
52 %, band 4 at 78 %). The loop beats 2.2-2.9 % low for the 6 us that follow, VCTRL swings
over 28-61 % of VREG, no band step comes and LOCK stays low: relock_us and
lock_flag_error_ppm read inf. Run C (cold start at 0.58, the tank 1 % lower, then 0.789)
ends the same way in band 4. At ff the same schedule relocks in 2.7 us.

**Cause.** Three, all in the band the table gave. The table extrapolated from bands 8 and 9
five bands out (note "logic: the table extrapolated the band for a word five bands past its entries"). The model's search count was
wrong: its MMD state s[2:0] counted up with CK where the cells (and the logic) count down, so the
count's fraction entered with the wrong sign (band 8's 64-cycle count 733 for 739 CK). And the
co-simulation held GATE one REF cycle long in that window (65 periods), so 739 CK were read as
64 cycles' worth, 1.6 % fast. While the loop beat, VCTRL stayed inside vwin's window, and the
sequencer takes no step on the count's drift alone there.

**Fix.** The search measures the bands at the range's two ends (rtl/bandsearch.sv), so no word
needs extrapolation; out of lock the count's drift steps the band also inside the window
(rtl/seq.sv); the model's s[2:0] counts down (model/deslo_loop.spice); a run with a late window
or a stopped divider is run again or refused (model/run.py). `python3 model/run.py bench
--corner tt --dir build/run/relock/tt2 --blocks build/run/model/blocks_tt4.json` (same blocks as
the run above): 0.368 -> 0.789 on band 3 (52.2 %), within 10 ppm 1.87 us after the write; back
to 0.368 on band 8 in 1.80 us; relock_us 1.94, lock_flag_error_ppm 5.05, cold_start_us 9.07,
relock_tank_moved_us 3.43 (run C: 0.789 on band 2, the table shifted by the step the tank's
move took).

With the oscillator as the tree now has it (fresh block figures, `python3 model/run.py bench
--corner tt --dir build/run/relock/tt_fresh --blocks-out build/run/relock/blocks_tt.json`) the
bands are right (0.368 band 9 at 51 %, 0.789 band 4 at 50 %, 0.58 band 6 at 45 %) but Kvco at
lock reads 178-190 MHz/V, the bandwidth 2.0-2.07 MHz with 1.6-1.7 dB of peaking, and the lock
wander 5.2 ppm rms with 13.7 ppm peaks: the output leaves 10 ppm in lock, so relock_us reads
5.59 us by the wander, not the band. Its run C stopped on the co-simulation's late threshold
(note: model, a search window one REF cycle long in the co-simulation), before the check that
now reruns such a run.
