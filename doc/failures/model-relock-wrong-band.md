# model: relock to 0.789 stays out of lock in a band that cannot reach it (tt)

**Seen.** `python3 model/run.py bench --corner tt --blocks build/run/model/blocks_tt4.json`
(block figures of the tree at 21:00, vwin's from 19:40; run folder build/run/model/tt5):
cold start at 0.368 locks in band 8 (50.5 %); the word step to 0.789 at 16 us takes band 6
from the table, where the fitted tank reaches 3.5367 GHz in no band but 1-4 (band 3 at
52 %, band 4 at 78 %). The loop beats 2.2-2.9 % low for the 6 us that follow, VCTRL swings
over 28-61 % of VREG, no band step comes and LOCK stays low: relock_us and
lock_flag_error_ppm read inf. Run C (cold start at 0.58, the tank 1 % lower, then 0.789)
ends the same way in band 4. At ff the same schedule relocks in 2.7 us.

**Cause.** The band the table gives for 0.789 after a search at 0.368 is two to three
bands off at tt with the oscillator as it now is (band step 0.62-0.79 %), and while the
loop beats the sequencer does not step. Not looked into further here (rtl/ is another
block's).

**Fix.** None yet: the logic's table pick and its out-of-lock sense, read against this
run's bands (model/run.py judge_logic_run prints band, duty and lock per word).
