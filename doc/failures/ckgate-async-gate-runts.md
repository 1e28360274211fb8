# ckgate: runt pulses when GATE changed near a CK edge

Seen: the ckgate bench at ff (`python3 benches/deslo.py deck benches/ckgate.sp
--corner ff`, CK 1.77 GHz) counted 82 CKG pulses for 80, 2 of them runts;
tt and ss were clean. Dumping the run: GATE fell 0.13 ns before a CK rising
edge; the latch node fell only from 1.0 V to 0.73 V before CK rose, the weak
keeper then pulled it back up slowly, and CKG passed a late, 215 ps wide
pulse (the bench wants 0.8 of CK's 282 ps high time).

Cause: GATE comes from the REF domain, asynchronous to CK, but went into a
single latch (open while CK low) that fed the AND directly: a GATE edge near
the end of CK's low phase left the latch short of a level when the AND
opened. The latch was minimum size and drove the AND's 2.5 um of gate
itself, so its aperture was about 0.15 ns wide, and nothing gave it time to
resolve. Which corner showed it depended only on where the bench's eight GATE
phases fell.

Attempt 1: a latch open while CK is high (clocked two inverters after CK) in
front of the CK-low latch, taken straight in (no race in the clock overlap),
the AND fed through a loop inverter. Clean at tt, ss and ff at 2.0 GHz with
sixteen and thirty-two GATE phases, but the crossing ss devices with bcs R,
C and hbt (`--corner ss --res bcs --cap bcs --hbt bcs`) counted 2 runts:
GATE fell in the middle of a CK high phase, the first latch (behind a slow
GATE inverter at ss) got its node only to 0.2 V before it shut, and in the
CK low phase its keeper and the next latch's kickback held it there, so the
AND saw a half level. One latch of resolution had half a CK period, less
two gate delays.

Fix (attempt 2): three latches, open while CK is low, high, low, each taken
straight from the one before, with GATE itself (1.2 V) into the first, no
separate inverter; keepers of the first two as strong as their input stages.
A GATE edge that leaves the first latch undecided at CK rising has the CK
high phase to settle before the second shuts, and the second has the CK low
phase before the AND opens. The window opens and shuts one to two CK
periods after GATE; the band search reads S before and after a window, so
its count does not depend on it. The bench now drives CK through the /2's
predriver and driver and GATE through a logic inverter pair, runs at
2.0 GHz and puts GATE at sixteen phases of CK.
Runs `python3 benches/deslo.py deck benches/ckgate.sp --corner tt|ss|ff` and
the crossing above: 0 runts, 0 stray, 0 missed at each.

Crossing left open: ss devices at -40 C (`python3 benches/deslo.py deck
benches/ckgate.sp --corner ss --temp -40`) counts 0 runts but 16 stray
pulses at 2.0 GHz: the first pulse of every window starts 205-213 ps after
its CK edge (the bench's bound is 200 ps; the others 158 ps), because the
second latch and the third take their whole half periods at that crossing
and en finishes rising just after CK rises. The pulse is whole (full height,
0.8 of CK's high time), so the count is right, but the margin is gone.
Attempt 3, the second and third latches and their clocks about twice as
wide, made it 2 strays at ss -40 C but 4 at ss (more load on ckn and CK),
and was not kept. Best figure: the design above, clean at tt, ss, ff and
ss with bcs R/C; at ss -40 C 16 pulses 5-13 ps past the bound. The band
search runs CK at up to about 1.85 GHz at ss, where each half period is
20 ps longer; a bench at that frequency is not run yet.
