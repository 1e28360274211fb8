# logic bench: the drift and jump cases assumed the search's band at a word between two bands

Seen: with SEARCH high from reset (the oscillator's tail filter bypassed while the bias and the
regulator start), `python3 benches/logic.py` failed three checks: tank_drift ("not two band
steps"; "0.58 on band 4: 3 expected") and tank_jump ("band 4 -> 3, not two steps").

Cause: the cases start with a cold search at word 43000 (0.656), which lies near the middle
between bands 4 and 5: the search's 256-cycle counts read 2992 (band 4) and 2972 (band 5), and
one count of quantization decides which is nearer. SEARCH high from reset takes VCTRL to half of
VREG while VREG rises, where before it sat at VREG until the preset; the oscillator's phase at
the first window moved, the counts moved by one (748/738/760 against 749/737/759), and the search
picked band 4 (lock point 39.8 %) where it had picked band 5 (63.3 %). Both are inside the
window; band 4 is the nearer. The cases hard-coded the old start: from band 5 a 1.5 % slower
tank needs two steps (band 4 at 77 %, band 3 at 57 %), from band 4 one (band 3 at 64.4 %).

Fix: the cases compute the band that the re-band rule must reach from the band the search
picked, on the model's own curves (tests/tb_deslo_ctrl.sv, lock_pct and band_after: one step
at a time toward vwin's 27-73 % window), check that at least one step is needed, that the loop
ends there, and that the table moved by the steps taken (0.58 then lands on its table band, 5,
less those steps). Run on the new sequencer: band 4 -> 3, 0.58 on band 4 (0 failures); on the
sequencer of commit 8219f49 (band 5 start): band 5 -> 3, 0.58 on band 3, as before (the drift
and jump checks pass; the new SEARCH check fails there, as it must). The planted patches R1 and
R3 still fail the bench (19 and 4 failures).
