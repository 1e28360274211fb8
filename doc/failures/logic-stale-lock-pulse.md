# logic: a one-cycle LOCK after a word write

Seen: first run of case relock of tests/tb_deslo_ctrl.sv (`python3 benches/logic.py`,
Icarus, the bench's typed-in tt curves): after the write 0.368 -> 0.789, LOCK rose 0.90 us
after the write with the output 334 ppm off the new word.

Cause: the lock detector kept running, and kept its flag, while the sequencer picked the new
band and waited. On the cycle the sequencer entered its tracking state and told the detector to
start afresh, the detector's flag was still the old one, and the sequencer passed it out for
that cycle.

Fix: the detector's windows run only while the sequencer tracks (its run input is that state),
so the flag is low on entry; the running divider-minus-reference count is free-running and is
not cleared by this. The bench's relock case now also checks LOCK is low four REF cycles after
the write.
