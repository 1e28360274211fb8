# ldo: quiescent current 0.216 mA at ff

Seen: benches/ldo.sp, iq_ma 0.184 / 0.157 / 0.216 mA at tt / ss / ff against
0.2 mA. Device currents at ff, no load (operating point, variant with halved
bias lines): follower 46.7 uA, amplifier tail 58 uA, output branches 9.8 + 8.3,
bias lines 6.3 + 6.5, pass 81.5 uA (divider 50, IB1's consumer 20).

Cause: the amplifier's and follower's currents come from (VREF - VGS) / RS;
at ff RS is at the kit's best case and VGS lower, so they rise by about 29 %
over tt.

Attempts (build/run/ldo2, same bench with the variant cell):
1. Bias lines halved (RS 98 kohm) with the mirrors doubled: 0.2165 mA at ff,
   no change.
2. Tail 30 uA (six times the halved line): 0.170 / 0.149 / 0.198 mA, met, but
   noise at 1-2 MHz and the 5 MHz transfer got worse (ldo-phase-margin.md,
   attempt 2). Not kept.
3. Divider 40 uA, follower 32 uA, tail 40 uA: margins fell to 37 / 25 deg at
   ss / ff (ldo-phase-margin.md, attempt 5). Not kept.

Unmet: 0.217 mA at ff (committed cell; 0.184 / 0.155 at tt / ss). A bias current that does not follow
the corner (VREF across the resistor by a loop, not less a VGS) would hold the
tt currents (0.183 mA) at ff.

Fifth round (doc/failures/ldo-gate-drive.md): without the 40 uA follower, with the divider at
25 uA and 1 : 1 output mirrors, 0.164 / 0.138 / 0.195 mA at tt / ss / ff (`python3
benches/deslo.py deck benches/ldo.sp --corner C`, working tree after commit 8219f49): met. The
gate drive's current follows the load (0.71 mA of ground current at the 5 mA draw, 1.4-1.8 mA at
12 mA), which the quiescent row does not count.
