# tank: oscillator bench too slow, a short window, and direction-dependent lag

**Seen** (benches/osc.sp, tt, all on the loaded tank):
1. The first bench ran 16 tanks side by side (one per band, common VCTRL
   staircase, 6 ns first hold, 3 ns per point). It took 11 min against a
   budget of 6. Per tank-step it cost 7.8 ms against 3.4 ms for one tank.
2. The second bench had two tanks, with VCTRL snaking up in one band and
   down in the next. It printed 125 of 144 points: the missing ones were in
   the low bands.
3. In that run, adjacent bands disagreed. Against benches/osc_point.sp (15 ns
   settle, 200 periods), the grid read 0.026 % low on up-sweeps (bands 8,
   11) and 0.020 % high on a down-sweep (band 10). That bent the band
   steps by about +-0.05 % (step min 0.717 %).

**Cause.** (1) Sixteen tanks in one matrix cost more than linearly. (2) Six
rising crossings need up to 1.87 ns at 3.2 GHz, longer than the 1.7 ns
window, so the `meas` failed (and was caught: nothing was printed).
(3) The varactors' 3 ns gate bias lags a 2.5 ns-per-point staircase, and
the lag's sign follows the sweep direction.

**Fix.** Two tanks (B3 = 0 and 1). B2..B0 go through a Gray sequence, so B2
never switches off and B1 only once; every band is swept upward and VCTRL
returns to 15 % during the band change, with a 5-6 ns extra hold. Four
periods are measured in a 1.6 ns window. Now the lag is the same at every
point (grid about 0.03 % below osc_point: band 8 at 50 %, 3.45758 against
3.45862 GHz); it runs in 4m51s-5m10s; the summary prints from all 144 points.

**Later** (the tail-fed core; the whole model bench must fit 12 minutes a
corner, so the grid about 4):
4. Holds cut to 2 ns a point (4 ns at a band change, 5 ns where B1 turns off),
   3 whole periods in the last 1.3 ns of each hold: 165-167 ns of two tanks,
   190-257 s a corner (`python3 benches/deslo.py deck benches/osc.sp --corner
   tt|ss|ff --set vreg=1.0`; 190 s at tt, 210 s at ff, 257 s at ss while
   other runs shared the machine).
5. The first band of each tank (bands 0 and 8) settles from the bench's dc
   point, not from a band change: with a 4 ns first hold its 25-35 % slope
   read 10-20 % below its neighbours'. Slow nodes were the pmos gates' bias
   (20 kohm, 1 pF: 20 ns), the pmos bias and tap filters (1 pF each, 10-11
   ns). Fix: 5.1 kohm, 0.3 pF, 0.3 pF (3-5 ns) and a 10 ns first hold. Band 8
   still reads 74-94 MHz/V at 25-35 % at tt against 86-107 in bands 7 and 9.
6. At ss the grid against benches/osc_point.sp (settled, 150 periods),
   band 7 at 50 %: 3.37003 against 3.36799 GHz (+0.06 %); band 8: 3.34016
   against 3.34290 GHz (-0.08 %). The step 7 -> 8 (across the two tanks) reads
   0.89 % where the settled points give 0.75 %.

Status: the grid is within 0.1 % of the settled point, not 0.05 %; the model
anchors its fit at the lock point with benches/osc_point.sp, whose error is
the one the row checks. The cross-tank step (7 -> 8) is the bench's least
accurate figure.

Second round (commit e4f1f36, ss): settled points, `python3 benches/spice.py
benches/osc_point.sp --corner ss --set band=B --set vctrl=V`: band 7 at 15 %
3.40886 GHz, band 8 at 85 % 3.44893 GHz, so the overlap 7 -> 8 is 1.18 %
where the grid reads 0.94 % (grid: 3.41491 and 3.44689 GHz); band 7 at 50 %
3.45185 and band 8 at 50 % 3.42518 GHz, a 0.78 % step where the grid reads
1.03 % (3.45383, 3.41845). The grid's cross-tank figures stay its least
accurate; the settled pair is the one to quote.

Read error of the grid's slopes (tests/test_osc_bench.py, a stand-in vco
whose frequency is exactly linear in VCTRL at 100 MHz/V): the 10 % slopes
read 91-108 MHz/V in some bands (4, 5, 7, 12, 13) and 100 +-1 in the others;
each point, read from 3 periods, is within about 0.5 MHz. The grid's Kvco
window figures therefore carry about +-8 % of read error at 10 % steps.

Third round (ss): the point runs above are not settled either. osc_point reads
150 periods from 15 ns after start, while the vco's bias is still settling
from start-up (+11 MHz over the first 100 ns). Read the same way, band 7 at 15 % and band 8 at 85 %
reach 3.41542 and 3.45714 GHz (150 periods from 400 ns; overlap 1.22 %).
The grid's first band in each tank was read 10-26 ns after start and came out
0.30 % low. The first hold is now 110 ns. See the note "tank: the grid read the
overlap from band 7 to band 8 low at ss".
