# model: the register bus never reached the logic

**Seen.** First preset run of the behavioural loop (build/run/model/dev1, tt): REF, rst_n and
the register bus stayed at 0 for the whole run (eprint of the d_source's outputs), so the
detector never set UP and VCTRL ran down to 0 V.

**Cause.** Two limits of XSPICE's d_source found by bisection on small decks: a file of 21
columns (REF, rst_n, we, two address bits and 16 data bits) produced no event at all, while
20 columns work; and an event earlier than the first time steps of the run (0.1 ns) is never
issued, and with it none after it.

**Fix.** Two d_source files (REF and the bus's control in one, the 16 data bits in the
other); model/run.py's stimulus puts no event before 0.25 ns and refuses one that would be,
and a test counts each file's columns (tests/test_model.py).
