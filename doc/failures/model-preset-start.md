# model: a run started "in lock" started 1300 ppm off

**Seen.** The preset run of tests/test_model.py::test_preset_run_holds_the_word, started at
the lock point of band 1 (made-up tank, tt), fell to -1369 ppm within 24 cycles before the
loop pulled it back; its mean over cycles 40-160 was 221 ppm off (limit 20).

**Cause.** Two start values were not those of a lock. The filter's nets were all set to
VCTRL, where in lock N1 sits at the foot of its saw-tooth at each REF edge. The first DIV
edge was put at the lock's mean phase, but the modulator's excursion after that edge has a
long-run mean of its own (-0.06 T at that word and cycle count), so the mean detector duty
fell 6 % short. A first attempt that started with `.ic ... uic` also emptied the filter: the
MIM capacitor's plate sits behind its series resistance, and uic leaves that node at 0.

**Fix.** The lock state is the lpf cell alone driven by the lock's UP pulses for 300 periods
(lock_state); the first DIV edge is the lock's phase less the excursion's long-run mean from
the modulator's own sequence (excursion_mean); the filter's start is moved back over the lead
before the first REF edge (hold_back), and no run uses uic. The case then holds the word to
within 20 ppm.
