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
