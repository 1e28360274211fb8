# model: supply ripple jitter above 5 ps pp

**Seen.** `python3 model/run.py bench` at tt (blocks of 21:00, build/run/model/tt5):
ripple_jitter_pp_ps 30.2 (limit 5): 21.1 ps pp through VREG at the worst word plus
9.1 ps pp from the output buffer (outbuf.delay_ps_per_v 227.6 x 40 mV pp). At ff
(build/run/model/ff2): 19.7 (12.4 + 7.25).

**Cause.** The regulator passes 0.176 of the 5 MHz ripple at tt (ldo.ripple_5mhz_gain;
0.109 at ff) against the budget's 0.1; the loaded tank pushes -300 MHz/V at tt
(-282 at ff) with VCTRL held, against 0.25 Kvco (about 27 MHz/V); the buffer moves
228 ps/V against 40 ps/V. Each share alone is above its budget.

**Fix.** None in the model: the figure follows the three blocks' benches and will move
with them.
