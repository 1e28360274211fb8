# Regulator (ldo) and bias

## ldo

A PMOS pass device (4000/0.13 um) drives VREG; a 794 pF MIM output capacitor
(108 x 70 x 70 um, 0.53 mm2) makes the output pole dominant. The error amplifier
is a current-mirror OTA (inputs FB = 0.884 VREG and VREF, 20 uA a side, 1 : 1
output mirrors) whose output X carries a lag network to VSS (R_Z 7.4 kohm of
silicided poly, C_Z 33-68 pF of PMOS gate): high gain at dc, about 2.5 above the
zero (near 500 kHz). R_Z's +3100 ppm/K follows the OTA's G_m (weak inversion, 1/T),
so G_m R_Z holds over the corners. X drives an NMOS common-source stage (MD,
32/0.13 um) into a PMOS diode (MG, the pass / 12) and 40 kohm at the pass gate
(design review R23; the proposal's change 3): X sits at MD's VGS, 0.28-0.68 V,
where the OTA's output devices are saturated at every corner, load and supply,
and the gate node's conductance follows the load, so its pole stays above the
loop's unity gain. The gate follows VDD through MG. A small NMOS (MNF) whose gate
follows VDD (its own PMOS diode) takes from X a current that rises with VDD: the
gate then rises a little more than VDD and cancels part of what the pass device's
output conductance lets through (a feed-forward, added to the proposal). A 7.4 pF
MIM across the divider's top resistor cancels the FB gate's pole. Start-up: while
EN is low the gate is held at VDD, MD's source is open, and the lag node rests
on X0 from a replica of MD at the 6 mA current density (200 uA, only while EN is
low). The amplifier's bias runs from VREF.

## bias

A current-mode (Banba) bandgap on the kit's substrate pnp (pnpMPA, 1 : 8)
makes I = VBE/R1 + dVBE/R0 (9.6 uA at tt) and VREF_RAW = I R3 = 0.90 V. The
core mirror (40/2 um devices, Vov about 0.12 V) stays saturated at VDD 1.12 V
with VBE 0.87 V at -40 C; the core amplifier's loads run at the mirror's
current density, so its inputs carry no systematic offset, and an off copy of
the start-up kick on the amplifier's diode node cancels the kick's leakage at
125 C. VREF_RAW
reaches VREF through a 300 kohm rhigh / 103 pF MIM low-pass (5 kHz). While a
one-shot from EN is high (about 0.8 us at tt) a two-stage follower (40 + 400 uA,
only in the pulse) charges VREF through a PMOS T-switch. The core current,
mirrored 1 : 2, sinks IB1 and IB2 (20 uA each). EN low: everything off.

## Benches

benches/ldo.sp: the bias and the regulator, VDD through 0.5 ohm, enables from
1.2 V inverters, the loop's load as a dc sink plus 2 mA, 1.5 ns pulses at
150 MHz (their mean taken off, so the operating points carry the transients'
mean load), IB1/IB2 into their consumers' diodes. The loop's own draw is the
parameter iq_draw (default 5.0 mA; the caller sets it from the same run's block
currents). Figures:
- noise at 6 mA: noise_10k_nv ... noise_2m_nv, noise_max_nv (and the spectra for
  the noise budget).
- dc points at 0 mA, the draw, 6 and 12 mA, at the corner's VDD on the pin and at
  vmin (1.12 V): vreg_{P}_v, x_margin_{P}_v (X's margin: the least of vds - vdss,
  the kit model's own saturation voltage, of the OTA's output devices XMN6 and
  XMP3), iground_{P}_ma (the cell's supply current less the load's), with P in
  0ma, draw, 6ma, 12ma, vmin_0ma, vmin_draw, vmin_6ma, vmin_12ma; x_margin_min_v
  (only when read at all eight); iq_ma; vdd_pin_v, vdd_pin_vmin_v; the pass
  device's vds - vdss and gm/gds at vmin: pass_margin_vmin_{draw,12ma}_v,
  pass_gm_gds_vmin_{draw,12ma}.
- PSRR (VREG over the VDD pin) at dc (10 Hz), 1, 5, 10 MHz and the least over
  10 Hz-10 MHz: psrr_* (12 mA, corner's VDD), psrr_vmin_* (12 mA, 1.12 V),
  psrr_draw_* and psrr_vmin_draw_* (the draw).
- loop gain at each of the eight points, from two ac current injections (into
  FB inside the cell and into VREG): the two-node impedance matrix of FB and
  VREG gives the return ratio of the amplifier-to-pass path, T = y12 (y12 - y21)
  / (y11 y22 - y12^2) (the divider is the only path from VREG to FB); pm_{P}_deg,
  the least margin over every crossing, and pm_deg, the least over the points.
  (The earlier ac source in series with VREF also moved the OTA's common mode
  and bias line and read margins high: 52.9 deg for the committed cell's 46.0 at
  tt, doc/failures/ldo-gate-drive.md.)
- start-up: EN_BIAS at 105 ns, EN_LDO at 1105 ns, VDD 1.12 V on the pin, a
  166.7 ohm load (6 mA at 1 V) with the pulses: vreg_settle_us (EN_LDO to VREG
  within 1 % for good), start_idd_peak_ma, en_low_idd_ma (the cell's supply
  current in the last 100 ns before EN_LDO), start_overshoot_mv.
- the 5 MHz transfer from a transient with 20 mV amplitude (40 mV peak-to-peak)
  on the supply at the corner's VDD, at 12 mA (ripple_5mhz_gain,
  ripple_5mhz_vreg_mvpp, ripple_5mhz_vdd_mvpp, vreg_ripple_pp_mv) and at the
  draw (ripple_5mhz_draw_gain, ripple_5mhz_draw_vreg_mvpp,
  ripple_5mhz_draw_vdd_mvpp, vreg_ripple_draw_pp_mv): each starts at its own
  operating point; the 5 MHz components come from a least-squares fit of a
  constant, a line and the 5 MHz sine and cosine over four whole periods (slow
  settling would leak into a plain DFT), and the start offset and drift of
  VREG's mean are printed (ripple_5mhz[_draw]_start_mv, _drift_mv), as are, in
  the log, the gate's and X's 5 MHz components over VDD's.
About 130 s a corner on one core (two runs side by side). The dc and ac parts run
with both enables held high (also at t = 0), with a first guess of 0.9 V on VREF
and 1.0 V on VREG. Known-answer tests: tests/test_ldo_bench.py, on the stand-ins
tests/cases/ldo_stub.spice and tests/cases/ldo_stub_loop.spice.

benches/bias.sp: VDD through 0.5 ohm, EN from an inverter, VREF loaded by the
regulator's two gates; vref_v, ib1_ua, ib2_ua, i_bias_ma, vref_settle_us (EN to
VREF within 0.5 % for good).

## Figures

ldo: `python3 benches/deslo.py deck benches/ldo.sp --corner C`, working tree after commit
8219f49 with the cell and bench of this change ("after"); "before" is the cell of commit
8219f49 (`git show 8219f49:blocks/ldo.spice`) in place of blocks/ldo.spice, through the same
bench. Loop's draw 5.0 mA (the bench's default). Each cell tt / ss / ff.

| figure | before | after | budget |
|---|---|---|---|
| VREG over 0, 5, 6, 12 mA, corner's VDD and 1.12 V, V | 0.980-1.004 / 0.962-0.992 / 1.001-1.021 | 0.988-1.006 / 0.974-0.996 / 1.004-1.015 | 0.97-1.03 |
| vreg_vmin_12ma_v (1.12 V) | 0.9798 / 0.9617 / 1.0011 | 0.9884 / 0.9738 / 1.0036 | 0.97-1.03 |
| x_margin_min_v (X's output devices, vds - vdss) | -0.016 / -0.052 / 0.045 | 0.164 / 0.087 / 0.193 | > 0 |
| x_margin_vmin_12ma_v | -0.016 / -0.052 / 0.045 | 0.309 / 0.266 / 0.349 | > 0 |
| pass_margin_vmin_12ma_v, pass_gm_gds_vmin_12ma | -0.020, 6.3 / -0.030, 6.3 / -0.023, 5.4 | -0.030, 5.5 / -0.043, 5.4 / -0.026, 5.2 | |
| psrr dc / 1 / 5 / 10 MHz at 12 mA, dB | 19.0 / 16.4 / 15.0 / 12.4; 8.2 / 6.9 / 6.1 / 5.0; 24.4 / 20.2 / 19.1 / 17.0 | 33.2 / 26.3 / 26.6 / 26.4; 15.8 / 14.6 / 15.0 / 15.1; 31.2 / 28.5 / 33.3 / 32.3 | >= 20 |
| same at the draw, dB | 19.7 / 17.9 / 16.3 / 13.4; 11.4 / 10.1 / 9.5 / 9.5; 24.7 / 21.2 / 19.9 / 17.5 | 34.4 / 29.9 / 31.0 / 29.9; 16.6 / 17.6 / 18.1 / 18.5; 30.8 / 28.3 / 35.1 / 32.7 | >= 20 |
| least psrr dc-10 MHz at 1.12 V, 12 mA / draw, dB | 5.4 / 8.5; 3.9 / 7.8; 8.6 / 10.6 | 14.1 / 17.2; 12.1 / 14.1; 15.9 / 19.9 | >= 20 |
| ripple_5mhz_draw_gain (the loop's draw) | 0.157 / 0.351 / 0.102 | 0.028 / 0.128 / 0.017 | 0.03-0.05 (row) |
| ripple_5mhz_gain (12 mA) | 0.181 / 0.503 / 0.111 | 0.047 / 0.181 / 0.022 | <= 0.1 |
| noise 10k / 100k / 1M / 2M, nV/rtHz | 398 / 63 / 35 / 32; 453 / 119 / 72 / 66; 423 / 50 / 24 / 22 | 397 / 49 / 25 / 23; 385 / 62 / 34 / 32; 433 / 42 / 20 / 18 | <= 35 |
| pm_deg (least over 0, draw, 6, 12 mA at both supplies) | 46.0 / 40.4 / 29.1 | 52.6 / 54.6 / 52.0 | >= 45 |
| vreg_settle_us | 0.77 / 1.42 / 0.72 | 0.54 / 1.18 / 0.30 | < 1.5 |
| iq_ma (no load) | 0.184 / 0.155 / 0.217 | 0.164 / 0.138 / 0.195 | <= 0.2 |
| iground_draw_ma / iground_12ma_ma | 0.18 / 0.18; 0.16 / 0.16; 0.22 / 0.22 | 0.71 / 1.49; 0.69 / 1.52; 0.71 / 1.44 | |
| start_idd_peak_ma, en_low_idd_ma | 24.8, 0.84 / 14.7, 0.60 / 35.7, 1.09 | 30.3, 0.20 / 33.2, 0.18 / 28.5, 0.24 | |

The before figures differ from the earlier table of this page (pm_deg 52.9 / 40.7 / 33.4,
ripple_5mhz_gain 0.177 / 0.496 / 0.109) by the bench: the loop gain by two current injections in
place of an ac source in series with VREF, the pulses' mean taken off, and the 5 MHz fit with a
line (doc/failures/ldo-gate-drive.md).

bias (from the third round, bias.sp, not run again here):

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| vref_v | 0.9019 | 0.8892 | 0.9151 | 0.882-0.918 |
| vref_settle_us | 0.55 | 0.76 | 0.38 | < 1 |
| i_bias_ma | 0.048 | 0.043 | 0.056 | <= 0.15 |

Crossings, bias.sp only (--corner ss --temp -40; ff --temp 125 --vdd 1.14;
ss --res bcs --cap bcs --hbt bcs; ff --res wcs --cap wcs --hbt wcs): vref_v
0.9000 / 0.9084 / 0.8969 / 0.9073 V; vref_settle_us 0.60 / none / none /
0.54 us: at two crossings VREF does not settle to 0.5 % within the bench's
4 us (bias-supply-headroom.md).

Crossings, ldo.sp, the cell of this change (`python3 benches/deslo.py deck benches/ldo.sp
--corner ff --temp 125 --vdd 1.14`, `--corner ss --res bcs --cap bcs --hbt bcs`, `--corner ff
--res wcs --cap wcs --hbt wcs`, `--corner ss --temp -40`; working tree after commit 8219f49):
- ff, 125 C, 1.14 V: VREG 1.042 V without load (1.038 V before), 0.998 V at 12 mA; X's margin
  -0.092 V without load (X 0.126 V: the fast pass device leaks 17.5 uA with its gate at VDD, the
  gate sits 56 mV under VDD for the 45 uA of least load, and MD carries about 5 uA); pm_deg 62.1
  (33.8 before); least PSRR 13.1 dB (12 mA), 10.7 dB at 1.12 V; 5 MHz transfer 0.168 (draw),
  0.219 (12 mA); no vreg_settle_us (none before).
- ss with bcs R, C, hbt: VREG 0.985-1.008 V; X's margin 0.090 V; pm_deg 52.4; least PSRR 11.8 dB
  (9.6 dB at 1.12 V);
  5 MHz transfer 0.183 (draw); no vreg_settle_us (none before).
- ff with wcs R, C, hbt: VREG 0.988-1.002 V; X's margin 0.193 V; pm_deg 49.4; least PSRR 22.3 dB
  (21.1 dB at 1.12 V);
  5 MHz transfer 0.028 (draw), 0.019 (12 mA); vreg_settle_us 0.35.
- ss, -40 C: the operating points fail in the bias's pnp (as before) and the run ends with an
  error. The cell alone with an ideal 0.9 V VREF (build/scratch, not committed) gives 1.008 V at
  no load and 0.997 V at 12 mA, at 1.14 and 1.12 V (before: 0.991 V and 0.584 V at 1.14 V,
  0.174 V at 1.12 V): the gate now reaches 0.50 V.

Earlier crossings of the committed cell (before this change, its own bench): VREG without
load 1.038 V fast and hot, and
none of the other three settles within the run (ldo-gate-drive-cold.md). At ss
and -40 C the second round's 0.33 V was the bench's, not the cell's: the
operating point there does not converge and ngspice's transient fallback took
the enables low. The bench now holds the enables high for its dc and ac parts
and guesses VREF and VREG first; at ss -40 C an operating point still fails
and the run ends with an error. The cell alone with an ideal VREF (build/run/ldo3)
gives 0.991 V at no load and 0.584 V at 12 mA there: the gate can go no lower
than 0.55 V, and the pass needs 0.50 V (ldo-gate-drive-cold.md, three
attempts, none kept).
