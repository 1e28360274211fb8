# Regulator (ldo) and bias

## ldo

A PMOS pass device (4000/0.13 um) drives VREG; a 794 pF MIM output capacitor
(108 x 70 x 70 um, 0.53 mm2) makes the output pole dominant. The error
amplifier is a current-mirror OTA (inputs VREF and FB = 0.9 VREG) whose output
X carries a lag network (R_Z 11 kohm + C_Z to VDD): high gain at dc, about 1.6
above the zero, so the loop's unity gain stays below the gate pole at 12 mA. A
PMOS source follower (40 uA) drives the pass gate. C_Z and the follower's bias
sit on VDD, so the gate follows VDD at high frequency and ripple enters through
the pass device's output conductance. Start-up: while EN is low the lag node
rests on X0, which a replica (pass / 250, follower / 2) sets for the nominal
6 mA; the replica runs only while EN is low. The amplifier's bias runs from
VREF. C_Z is a PMOS gate in inversion (2800 um2).

## bias

A current-mode (Banba) bandgap on the kit's substrate pnp (pnpMPA, 1 : 8)
makes I = VBE/R1 + dVBE/R0 (9.8 uA at tt) and VREF_RAW = I R3 = 0.90 V. VREF_RAW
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
good, 6 mA with the pulses, EN_BIAS 1 us earlier; the 5 MHz transfer from a
transient with 20 mV amplitude (40 mV peak-to-peak) at 5 MHz on the supply at
the corner's VDD, 12 mA with the pulses: ripple_5mhz_gain (VREG's 5 MHz
component over the VDD pin's, from a DFT over four periods),
ripple_5mhz_vreg_mvpp and ripple_5mhz_vdd_mvpp (peak-to-peak of those
components), vreg_ripple_pp_mv (all of VREG's ripple, pulses included). About
80 s a corner on one core. Known-answer tests: tests/test_ldo_bench.py.

benches/bias.sp: VDD through 0.5 ohm, EN from an inverter, VREF loaded by the
regulator's two gates; vref_v, ib1_ua, ib2_ua, i_bias_ma, vref_settle_us (EN to
VREF within 0.5 % for good).

## Figures (a90a02f; python3 benches/deslo.py deck benches/ldo.sp --corner C, and bias.sp)

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| vreg_0ma_v | 1.0033 | 0.9994 | 1.0162 | 0.97-1.03 |
| vreg_12ma_v | 0.9959 | 0.9777 | 1.0112 | 0.97-1.03 |
| vreg_vmin_12ma_v (1.12 V) | 0.9811 | 0.9667 | 1.0363 | 0.97-1.03 |
| psrr dc / 1 / 5 / 10 MHz, dB | 18.4 / 16.8 / 15.1 / 12.4 | 6.7 / 6.3 / 5.6 / 4.7 | 23.8 / 20.6 / 19.1 / 17.0 | >= 20 |
| same at 1.12 V, dB | 11.7 / 6.9 / 6.3 / 5.3 | 3.8 / 4.0 / 3.6 / 3.7 | -2.1 / 3.8 / 3.5 / 3.2 | >= 20 |
| ripple_5mhz_gain | 0.176 | 0.526 | 0.109 | <= 0.1 |
| ripple_5mhz_vreg_mvpp | 7.06 | 21.0 | 4.38 | <= 4 |
| noise 10k / 100k / 1M / 2M, nV/rtHz | 419 / 62 / 35 / 32 | 468 / 123 / 75 / 68 | 444 / 49 / 24 / 22 | <= 35 |
| pm_deg | 52.4 | 34.8 | 33.2 | >= 45 |
| vreg_settle_us | 0.81 | 0.84 | 1.00 | < 1.5 |
| iq_ma | 0.184 | 0.157 | 0.216 | <= 0.2 |
| vref_v | 0.9011 | 0.8958 | 0.9109 | 0.882-0.918 |
| vref_settle_us | 0.54 | 0.76 | 0.45 | < 1 |
| i_bias_ma | 0.049 | 0.044 | 0.057 | <= 0.15 |
