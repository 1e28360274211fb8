# bias: VREF left its band at 1.12 V and -40 C, and followed VDD at ss

Seen: VREF over VDD 1.10-1.30 V at each corner, dc sweep of the bias alone
(build/run/ldo2/bsweep, VREF loaded by the regulator's input device):
- ff (-40 C): VREF 0.998 / 0.949 / 0.920 / 0.911 V at VDD 1.10 / 1.12 / 1.14 /
  1.16 V; the loop bench at ff then gave VREG 1.036 V at 1.12 V and 12 mA
  (vreg_vmin_12ma_v) and -2.1 dB of dc rejection there.
- ss (125 C): VREF 0.892 / 0.896 / 0.907 V at 1.12 / 1.14 / 1.26 V: 0.19 V/V
  (-14 dB) near 1.12 V.
- the core amplifier's inputs sat 4-11 mV apart (A below B) at every corner.

Cause: at -40 C the pnp emitters sit at VBE 0.87 V, so the 20/2 um mirror
devices (Vov 0.18 V at 10 uA) had 0.25 V across them at VDD 1.12 V and left
saturation; and the amplifier's 2/2 um loads ran at twice the mirror's current
density, so PG sat away from the loads' matched point: a systematic offset
(times the core's gain of 5.5) that grows as the mirror's Vsd shrinks.

Fix: mirror devices 40/2 um (m=10: Vov about 0.12 V), amplifier loads 8/2 um
(the mirror's current density: no systematic offset), R3 182.3 um (VREF back to
0.90 V; 183 um with the kick fix below), start-up kick 8/0.5 um (the doubled PG gates at ss). The same sweep:
ff VREF 0.905 / 0.906 / 0.908 V at 1.10 / 1.12 / 1.14 V; ss 0.892 / 0.894 /
0.903 V at 1.12 / 1.14 / 1.26 V; supply rejection near 1.12 V 22 dB (tt),
19 dB (ss), 25 dB (ff). benches/bias.sp (`python3 benches/deslo.py deck
benches/bias.sp --corner C`, this fix alone): vref_v 0.8992 / 0.8937 / 0.9119 V, vref_settle_us
0.55 / 0.75 / 0.38, i_bias_ma 0.048 / 0.043 / 0.056 at tt / ss / ff. The ldo
bench at ff and 1.12 V (with the kick fix below): VREG 1.0015 V, dc rejection
12.5 dB.

Crossings (the same bench, --corner ss --temp -40; --corner ff --temp 125
--vdd 1.14; --corner ss --res bcs --cap bcs --hbt bcs; --corner ff --res wcs
--cap wcs --hbt wcs): with the mirror fix above alone, vref_v 0.8970 / 0.9481 /
0.8990 / 0.9041 V. Fast and hot, VREF was 5.3 % high (the cell before this round:
0.9292 V, 3.2 % high); the core amplifier's inputs sat 11 mV apart there.

Cause: the start-up kick (8/0.5 um thin-oxide NMOS on PG, gate SU at about
1 mV once the core runs) leaks at 125 C on the fast corner, and the core
amplifier (4 uA tail) offsets its inputs to sink that current from PG; at ss
and 125 C it moved VREF by +8 mV too. With the kick cut to 0.5/0.5 um the
sweep gives 0.9005 V fast and hot (dc only).

Tried, not kept: a thick-oxide kick (sg13_hv_nmos 32/0.45 um, no leakage:
0.8975 V fast and hot) starts the core too late at ss (VREF 0.02 V until
0.5 us, left 0.9 % off when the pulse ends); with a stronger pull-up on SU
(1 uA instead of 0.1) the core overshoots to 1.1 V and VREF ends 5 mV outside
the 0.5 % band at ss; a thick-oxide switch gated by the one-shot in series with
the kick has no leakage but leaves the kick off in dc, and the bias's operating
point at ff then came out with the core off (VREF 0.034 V).

Fix: an off copy of the kick (8/0.5 um, gate on VSS) from the amplifier's
diode node D to VSS: its leakage is mirrored onto PG and cancels the kick's.
R3 183 um re-centres VREF. benches/bias.sp, tt / ss / ff: vref_v 0.9019 /
0.8892 / 0.9151 V, vref_settle_us 0.55 / 0.76 / 0.38 us; crossings as above:
0.9000 / 0.9084 / 0.8969 / 0.9073 V, all inside +-2 %.

Still open: at ff, 125 C, 1.14 V and at ss with bcs R, C and hbt, VREF does not
settle to 0.5 % within the bench's 4 us (no vref_settle_us), as in the cell
before this round. Fast and hot, the start-up pulse ends at about 0.45 us, while
the core is still rising, and the follower leaves VREF at 0.945 V, which the
5 kHz filter then brings down over tens of us (at ss with bcs the cause was
not examined). A pulse that follows the core
(ended by the core's own VREF_RAW, not by an RC) would fix it; not built.
