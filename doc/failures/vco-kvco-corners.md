# vco: Kvco outside 95-120 MHz/V at some lock points

Seen: `python3 benches/deslo.py deck benches/osc.sp --corner C --set vreg=1.0`,
the five 10 % slopes between 25 and 75 % of VREG in every band whose 25-75 %
range meets 3.41-3.54 GHz (kvco_lock_min/max_mhz_per_v, kvco_lock_maxmean):

| corner | min | max | max/mean |
|---|---|---|---|
| tt | 76.2 | 122.0 | 1.18 |
| ss | 82.2 | 110.1 | 1.09 |
| ff | 63.6 | 139.3 | 1.26 |
| ff, wcs R/C | 61.2 | 152.2 | 1.30 |

The lowest slopes are at 25-35 % in the first band of each of the bench's
two tanks (bands 0 and 8), where the grid is least settled; elsewhere the
dip at 25-35 % reads 94-110 (tt) and 93-103 (ff).

Cause. The two varactor sections' edges sit at fixed fractions of VREG
(gates at VREG and 0.33 VREG), while the varactors' threshold moves with the
corner: at ff (-40 C) both edges move and the sum has a dip at 25-35 % and a
peak at 45-55 %; at ss (125 C) it is flatter and lower. The tail-fed core's
swing (1.42-1.56 V differential) smears each edge less than the old
voltage-limited core's 1.72 V did.

Attempts:
1. Tail-fed core, 1.9 mA, taps at VREG and 0.25 VREG: tt slopes 50-149
   MHz/V over 15-85 % (dip 50-71 at 25-35 %).
2. Tail 2.3 mA (swing 1.49 V at tt), section l's tap at 0.33 VREG: the table
   above.

Status: unmet (two attempts in this loop, after those in
vco-varactor-bell-kvco and vco-band-span-vs-kvco). What would help: taps
that follow the varactors' threshold (a reference plus a threshold
replica), which needs the reference port proposed in vco-pushing.

Second round (taps from VREF: section h's gates at VREF, section l's at the
reference follower's output, 0.34 V at tt; `python3 benches/spice.py
benches/osc.sp --corner C --set vreg=1.0`, the same five slopes):

| attempt | tt | ss | ff |
|---|---|---|---|
| 3. first-round sections (h 8.2 um2 4x, l 13.1 um2 2x), h at VREF | 70.8-135.1, 1.26 | | |
| 4. h 16 um2 4x, l 6 um2 2x | 123.0-202.0, 1.13 | | |
| 5. h 10.6 um2 4x, l 4 um2 2x (commit 8142a21) | 88.8-133.9, 1.11 | 73.5-131.5, 1.15 | 98.2-138.1, 1.10 |
| 6. as 5 with the bias of commit e4f1f36 (committed) | 88.8-134.6, 1.10 | 75.5-132.3, 1.15 | 98.3-146.3, 1.14 |

(min-max MHz/V, max/mean.) Every corner now meets max/mean <= 1.2; the
window 95-120 is missed at both ends. The slopes are 120-140 MHz/V between
25 and 45 % and fall to 75-100 (tt), 75-84 (ss), 98-107 (ff) between 65 and
75 %. Cause: with its gates at VREF (0.90 V) section h's edge sits near
VCTRL = 0.90 V - vth (with the body effect of VCTRL on the source), about
40-45 % of VREG, and no gate bias above VREF can be made inside the vco
without following VREG; section l's edge sits below 0 V. Both sections'
slopes therefore peak in the lower half, and at ss (125 C, the lowest
swing, 1.46 V) the upper flank falls fastest. The VREG +-3 % grids were not
run this round.

Status: unmet. Best: max/mean 1.10-1.15 at tt/ss/ff; Kvco 88.8-134.6 (tt),
75.5-132.3 (ss), 98.3-146.3 (ff). What would help: a varactor with a lower
threshold for section h, or its gate bias above VREF from a charge pump or
the tank's own peak (a rectifier), so that its edge sits at 60-70 %.
