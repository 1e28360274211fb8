# ckgate: runt pulses at ff when GATE changed late in CK's low phase

Seen: the ckgate bench at ff (`python3 benches/deslo.py deck benches/ckgate.sp
--corner ff`, CK 1.77 GHz) counted 82 CKG pulses for 80, 2 of them runts;
tt and ss were clean. Dumping the run: GATE fell 0.13 ns before a CK rising
edge; the latch node fell only from 1.0 V to 0.73 V before CK rose, the weak
keeper then pulled it back up slowly, and CKG passed a late, 215 ps wide
pulse (the bench wants 0.8 of CK's 282 ps high time).

Cause: GATE comes from the REF domain, asynchronous to CK, but went into a
single latch (open while CK low) that fed the AND directly: a GATE edge
anywhere near the end of CK's low phase left the latch short of a level when
the AND opened. The latch was minimum size and drove the AND's 2.5 um of gate
itself, so its "aperture" was about 0.15 ns wide, and nothing gave it time to
resolve. Which corner showed it depended only on where the bench's eight
GATE phases fell.

Fix: GATE is synchronised first. Latch 1 (open while CK is high, clocked by
two inverters after CK) takes GATE and has the whole CK low phase, with a
keeper as strong as its input stage, to settle; latch 2 (open while CK is
low, taken straight from latch 1 so that no clock overlap passes data) and a
buffer feed the AND. The gate then opens or shuts one CK period later, which
the band search does not see (it reads S before and after a window). The
bench now drives CK through the /2's predriver and driver, GATE through a
logic inverter pair, runs at 2.0 GHz and puts GATE at sixteen phases of CK.
Runs `python3 benches/deslo.py deck benches/ckgate.sp --corner tt|ss|ff`:
0 runts, 0 stray, 0 missed at each; with thirty-two phases (a copy under
build/run/divider/stress) 0 at ss and ff.
