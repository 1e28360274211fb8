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
