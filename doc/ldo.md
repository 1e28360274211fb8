# Regulator (ldo) and bias

## ldo

A PMOS pass device (4000/0.13 um) drives VREG; a 794 pF MIM output capacitor
(108 x 70 x 70 um, 0.53 mm2) makes the output pole dominant. The error
amplifier is a current-mirror OTA (inputs VREF and FB = 0.9 VREG) whose output
X carries a lag network (R_Z 11 kohm + C_Z, about 50 pF, to VDD): high gain at dc, about 1.6
above the zero, so the loop's unity gain stays below the gate pole at 12 mA. A
PMOS source follower (40 uA) drives the pass gate. C_Z and the follower's bias
sit on VDD, so the gate follows VDD at high frequency and ripple enters through
the pass device's output conductance. Start-up: while EN is low the lag node
rests on X0, which a replica (pass / 250, follower / 2) sets for the nominal
6 mA; the replica runs only while EN is low. The amplifier's bias runs from
VREF. C_Z is a PMOS gate in inversion (4000 um2).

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
150 MHz, IB1/IB2 into their consumers' diodes. Figures: noise at 6 mA
(noise_10k_nv ... noise_2m_nv, noise_max_nv); vreg_0ma_v, iq_ma, vreg_12ma_v
at the corner's VDD on the pin; vreg_vmin_12ma_v at 1.12 V; PSRR (VREG over the
VDD pin) at 12 mA at dc (10 Hz), 1, 5, 10 MHz and the least over 10 Hz-10 MHz,
at the corner's VDD (psrr_*_db) and at 1.12 V (psrr_vmin_*_db); pm_deg, the
least phase margin at 0, 6, 12 mA and at 12 mA with 1.12 V (loop gain from an
ac source in series with VREF); vreg_settle_us, EN_LDO to VREG within 1 % for
good, 6 mA with the pulses, EN_BIAS 1 us earlier, VDD 1.12 V on the pin; the 5 MHz transfer from a
transient with 20 mV amplitude (40 mV peak-to-peak) at 5 MHz on the supply at
the corner's VDD, 12 mA with the pulses: ripple_5mhz_gain (VREG's 5 MHz
component over the VDD pin's, from a DFT over four periods),
ripple_5mhz_vreg_mvpp and ripple_5mhz_vdd_mvpp (peak-to-peak of those
components), vreg_ripple_pp_mv (all of VREG's ripple, pulses included). About
80 s a corner on one core. The dc and ac parts run with both enables held high
(also at t = 0, should an operating point fall back on a transient), with a
first guess of 0.9 V on VREF and 1.0 V on VREG. Known-answer tests: tests/test_ldo_bench.py.

benches/bias.sp: VDD through 0.5 ohm, EN from an inverter, VREF loaded by the
regulator's two gates; vref_v, ib1_ua, ib2_ua, i_bias_ma, vref_settle_us (EN to
VREF within 0.5 % for good).

## Figures (python3 benches/deslo.py deck benches/ldo.sp --corner C, and bias.sp)

The cell of a90a02f with C_Z 1.4 times larger, and the bias of the third round
(bias-supply-headroom.md).

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| vreg_0ma_v | 1.0041 | 0.9918 | 1.0205 | 0.97-1.03 |
| vreg_12ma_v | 0.9964 | 0.9712 | 1.0155 | 0.97-1.03 |
| vreg_vmin_12ma_v (1.12 V) | 0.9799 | 0.9617 | 1.0015 | 0.97-1.03 |
| psrr dc / 1 / 5 / 10 MHz, dB | 19.0 / 16.4 / 15.0 / 12.4 | 8.2 / 6.9 / 6.1 / 5.0 | 24.4 / 20.2 / 19.1 / 17.0 | >= 20 |
| same at 1.12 V, dB | 8.1 / 6.9 / 6.4 / 5.4 | 4.9 / 4.4 / 4.1 / 3.9 | 12.5 / 10.0 / 9.5 / 8.6 | >= 20 |
| ripple_5mhz_gain | 0.177 | 0.496 | 0.109 | <= 0.1 |
| ripple_5mhz_vreg_mvpp | 7.10 | 19.8 | 4.38 | <= 4 |
| noise 10k / 100k / 1M / 2M, nV/rtHz | 398 / 63 / 35 / 32 | 453 / 119 / 72 / 66 | 423 / 50 / 24 / 22 | <= 35 |
| pm_deg | 52.9 | 40.7 | 33.4 | >= 45 |
| vreg_settle_us | 0.90 | 0.98 | 0.82 | < 1.5 |
| iq_ma | 0.184 | 0.155 | 0.217 | <= 0.2 |
| vref_v | 0.9019 | 0.8892 | 0.9151 | 0.882-0.918 |
| vref_settle_us | 0.55 | 0.76 | 0.38 | < 1 |
| i_bias_ma | 0.048 | 0.043 | 0.056 | <= 0.15 |

Crossings, bias.sp only (--corner ss --temp -40; ff --temp 125 --vdd 1.14;
ss --res bcs --cap bcs --hbt bcs; ff --res wcs --cap wcs --hbt wcs): vref_v
0.9000 / 0.9084 / 0.8969 / 0.9073 V; vref_settle_us 0.60 / none / none /
0.54 us: at two crossings VREF does not settle to 0.5 % within the bench's
4 us (bias-supply-headroom.md).

Crossings, ldo.sp (same four): VREG without load is 1.038 V fast and hot, and
none of the other three settles within the run (ldo-gate-drive-cold.md). At ss
and -40 C the second round's 0.33 V was the bench's, not the cell's: the
operating point there does not converge and ngspice's transient fallback took
the enables low. The bench now holds the enables high for its dc and ac parts
and guesses VREF and VREG first; at ss -40 C an operating point still fails
and the run ends with an error. The cell alone with an ideal VREF (build/run/ldo3)
gives 0.991 V at no load and 0.584 V at 12 mA there: the gate can go no lower
than 0.55 V, and the pass needs 0.50 V (ldo-gate-drive-cold.md, three
attempts, none kept).
