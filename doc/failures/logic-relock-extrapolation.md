# logic: the table extrapolated the band for a word five bands past its entries

**Seen.** Behavioural model at tt (`python3 model/run.py bench --corner tt --dir
build/run/model/tt5 --blocks build/run/model/blocks_tt4.json`): after the cold-start search at
0.368 (bands 8, 12, 10, 9 measured) the table gave band 6 for 0.789, where only bands 1-4 reach
3.5367 GHz; no lock in 6 us. In tests/tb_deslo_ctrl.sv, with its curves replaced by the model's
fitted tt curves of that run, case relock_far (tank 0.05 % fast so that the search at 0.368
brackets the target from the slow side, band 8 0.1 % off the 1/f^2 line) fails on the logic of
commit 7432797: no lock within 4 us of 0.368 -> 0.789, a band step needed.

**Cause.** The binary search measures four bands around the word it starts at. A word at the
other end of the range lies about five bands away (3.7 % against 0.62-0.79 % a band), so the
table extrapolates from its two nearest entries, one band apart. Their difference is one band
step (about 20 counts in 256); a count error of one CK in a 64-cycle window (4 in 256) or the
bank's own departure from the 1/f^2 line (0.1 %) tilts that line by 10-20 %, which becomes one
to three bands five bands out. The old bench did not show it: its curves (an older oscillator,
steps 0.77-0.97 %, exactly 1/f^2) needed fewer bands and had no non-linearity.

**Fix.** The search measures the bands at the range's two ends after its binary steps: from the
bracket it ends on, the band round((51708 - FCW) / 5296) codes faster and the band
round((FCW - 24117) / 5296) codes slower (5296 words = 0.7 % at 3.47 GHz), each 64 REF cycles,
skipped when measured already. Every word in range then lies between entries or within about a
band of one, with entries at least three bands apart. To keep the search in its 3.8 us the
binary windows are 64/64/64/128 (were 64/64/128/256); the nearer-band choice reads counts good to
6 in 256 (0.2 %), against a step of 18-23. Search 3.5 us; cold start 8.56 us at 0.368 on the
bench (was 9.30). With it relock_far picks band 3 and locks 2.82 us after the write at
+1.66 ppm, and the model at tt relocks 0.368 -> 0.789 in band 3, within 10 ppm 1.87 us after the
write, LOCK at -1.22 ppm (`python3 model/run.py relock --corner tt --fcw 0.789 --blocks
build/run/model/blocks_tt4.json --dir build/run/relock/tt_relock`).

The sequencer's blind spot that let the model's loop beat for 6 us with no step is its own
note (logic: no band step while a beat stays inside the window).
