# tank: the grid read the overlap from band 7 to band 8 low at ss

**Seen.** `python3 benches/spice.py benches/osc.sp --corner ss --set vreg=1.0`
printed band_overlap_min_pct 0.936 (7 -> 8; 4 min 16 s), while the point runs
(`python3 benches/spice.py benches/osc_point.sp --corner ss --set band=7 --set
vctrl=0.15`, and band 8 at 0.85) gave 1.18 %. Pair 7 -> 8 is the only one whose
ends come from the two different tanks.

**Which end.** Neither run was settled. A scratch deck (two tanks, band 7 at
0.15 V and band 8 at 0.85 V, started from their dc points and left alone for
450 ns, ss, VREG 1.0 V) read, over 150 periods:

| from | band 7, 15 % (GHz) | band 8, 85 % (GHz) | overlap (%) |
|---|---|---|---|
| 15 ns (osc_point's own window) | 3.40886 | 3.44893 | 1.18 |
| 100 ns | 3.41488 | 3.45631 | 1.21 |
| 200 ns | 3.41633 | 3.45803 | 1.22 |
| 400 ns | 3.41542 | 3.45714 | 1.22 |
| grid, before | 3.41491 | 3.44689 | 0.94 |
| grid, 110 ns first hold | 3.41647 | 3.45662 | 1.18 |

The point runs read both ends 0.18-0.25 % low and got close to the right
overlap only because both were low by about the same amount. The grid read band 7's 15 %
point within 0.02 % of the 400 ns value (it comes 110 ns into the run) and band
8's 85 % point 0.30 % low: that point came 26 ns after start, at the end
of tank Xt8's first band.

**Cause.** The vco's bias settles slowly after start-up. When the swing
builds, charge moves onto the ac-coupled gates and their bias nodes. In the
450 ns run, band 8 at 85 % read 3.44403 GHz at 10 ns and 3.45526 at 100 ns
(+11 MHz, most of it in the first 50 ns). It peaked at 3.45801 at 250 ns and
fell to 3.45706 at 440 ns, still going down by 0.2 MHz per 40 ns. Band 7 did
the same. The varactor tap th (VREF 0.90 V through 50 kohm into about 2 pF)
went from 0.834-0.838 V at 10 ns to 0.898-0.899 V at 440 ns. A second
scratch run shorted both tap resistors for the first 8 ns and still rose
10 MHz over 10-76 ns. In that run the pmos gates' bias gp1 climbed by about
0.02 V over 6-76 ns; gp1 is fed from vbp, which comes through 46 kohm from
VREG. The grid read each tank's first band (bands 0 and 8) 10-26 ns after
start and its second band 30-46 ns after start, all before that settling was
done. Band 7's 15 % point, read 110 ns in after a band change and VCTRL's
return from 85 % to 15 %, was within 0.02 % of the settled value.

**Fix.** The first hold is now 110 ns instead of 10. No window opens before
the bias has settled, and tests/test_osc_schedule.py refuses a schedule whose
first window opens before 108 ns. At ss the 7 -> 8 overlap reads 1.175 %
against 1.22 % settled. Band 8's 85 % point is now 0.015 % low; band 7's 15 %
point is 0.03 % high, because the slow part of the settling (the peak at
200-250 ns) is still running when it is read. The least overlap at ss is now 1.157 % (13 -> 14). The cost is
100 ns more of two tanks: 6 min 35 s at ss with other runs sharing the
machine, against 4 min 16 s.

**Not done.** The point bench's default settle (15 ns) leaves its fosc 0.18-0.25 %
below the settled value at ss; `--set tset=100n` reads within 0.02 %. The
settling over the first 100-400 ns belongs to the vco, not to the bench: any
transistor run that starts from an operating point sees it.
