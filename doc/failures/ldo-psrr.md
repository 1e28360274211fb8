# ldo: supply rejection 15 dB, budget 20 dB to 10 MHz

Seen: benches/ldo.sp at tt, 6 mA: least rejection 13-15 dB between 1 kHz and
10 MHz in every version of the cell.

Cause: with 0.2 V across it at 6 mA, the 2000/0.13 um pass device has an output
conductance of 8 mS (4-6 mS with 0.3-0.5 um gates, at several times the gate
capacitance). The gate follows VDD (lag cap and follower bias on VDD), so ripple
enters through that conductance; against it stand 400 pF (16 mS at 10 MHz) and
the loop's transconductance (unity gain 25 MHz at 6 mA). 20 dB needs about
10x the pass conductance at every frequency up to 10 MHz.

Fix: not yet. Options: more output capacitance (a MOS decap on VREG would give
about 9x the MIM density; the architecture's ldo row names a MIM output capacitor), a faster loop (needs a gate
pole well above 50 MHz: more follower current), or supply-ripple feed-forward to
the gate.

Second round (benches/ldo.sp as rewritten: 12 mA, VDD through 0.5 ohm, PSRR as
VREG over the VDD pin, "vmin" = VDD 1.12 V on the pin; figures at tt unless said):

What sets it near dropout: the pass device alone at VSD 0.12 V and 12 mA
(build/run/ldo/pass/pass.sp) has gm / gds of only 2-4: 2000/0.13 um gm 98 /
gds 48 mS (ss), 117 / 44 (tt); 4000/0.13 um 135 / 38 (ss); 8000/0.3 um 124 / 33
(ss). With the gate riding VDD, ripple enters as gds x vdd; against it stand
the output capacitor (25 mS at 10 MHz for 400 pF) and the loop's gm x A(f)
beta, which falls off above about 1 MHz. 20 dB at 10 MHz needs |Y| about
10 gds = 350-480 mS, i.e. 5.6-7.6 nF at 10 MHz with no help from the loop.

Attempts:
1. the cell as it was (2000 um, 397 pF): corner VDD dc 17.2 / 1 MHz 15.9 /
   5 MHz 14.0 / 10 MHz 13.1 dB; at 1.12 V 3.6 / 2.3 / 2.0 / 1.8 dB (the pass
   device in triode, VREG 0.969 V); 5 MHz transient ripple gain 0.20.
2. 4000 um pass, 794 pF, follower 80 uA: corner 18.4 / 18.1 / 15.9 / 14.6 dB,
   1.12 V 11.9 / 7.6 / 6.6 / 6.2 dB; quiescent 0.22 mA (over 0.2), margin 40 deg
   at no load. Not kept.
3. 4000 um pass, 794 pF, C_Z doubled, follower 40 uA (kept, a90a02f), with the
   5 kHz VREF filter: corner 18.4 / 16.8 / 15.1 / 12.4 dB, 1.12 V 11.7 / 6.9 /
   6.3 / 5.3 dB, ripple gain 0.176 (7.1 mV pp for 40 mV pp); ss 6.7 / 6.3 /
   5.6 / 4.7 dB, ripple gain 0.53; ff 23.8 / 20.6 / 19.1 / 17.0 dB, ripple gain
   0.11. The dc figure is the bias's: VREF's own supply rejection is 21.7 dB
   at tt (its PMOS mirrors' output conductance into R3).

Fix: not yet; unmet at every corner, best 12.4 dB at 10 MHz (tt, corner VDD)
and 5.3 dB at 1.12 V. Next: a MOS capacitor under the MIM (about 8x the
density: 3-5 nF in the same 0.5 mm2) and a gate driver that reaches 0.3 V at
ss, so the pass device stays out of triode; a replica-tracked feed-forward of
VDD onto the gate (gate ripple 1 + gds/gm of VDD's) only if it can follow
gds/gm from 1.12 to 1.26 V.

Third round (figures from `python3 benches/deslo.py deck benches/ldo.sp --corner
C`; variants of the cell were run through the same command with the variant in
place of blocks/ldo.spice, in build/run/ldo2, not committed; "ldo alone" means
the bias on its own clean supply, so that VREF carries no ripple):

1. NMOS follower pass (drain on VDD, source on VREG, gate from a pumped rail):
   the device alone at VDS 0.12 V and 12 mA (build/run/ldo2/npass, dc sweeps):
   source conductance gm + gmb over gds is 327 / 25 mS at tt and 264 / 32 mS at
   ss for 16000/0.5 um (gate 1.36 V), 255 / 42 mS at ss for 4000/0.13 um (gate
   1.55 V): 15.7-22 dB with no loop at all. With the gate node dominant, the
   loop's unity gain must stay under the follower's own no-load pole, (I / VT) /
   C = 2.7 mS / 794 pF = 540 kHz (150 kHz with 2.8 nF), so above a few hundred
   kHz the rejection at 1.12 V and ss is the device's 18-19 dB, and the gate's
   Cgd to VDD (about 5 pF against 80 pF of Cgs for 16000/0.5 um) adds to it.
   Not built: the charge pump and thick-oxide driver would not bring ss at
   1.12 V to 20 dB without a load-tracking loop bandwidth.
2. More output capacitance. Thin-oxide MOS (sg13_lv_nmos, gate on VREG):
   12.5 pF per 1000 um2 (8.3 x the MIM) but 139 nA of gate current per
   1000 um2 at 1.0 V (tt; 297 at ff -40 C, 69 at ss 125 C, build/run/ldo2/moscap):
   8 nF would leak 89 uA at tt and 190 uA at ff, past the quiescent budget.
   Thick-oxide MOS (sg13_hv_nmos): 4.1 pF per 1000 um2, no gate current; 2 nF
   fit under the MIM (0.5 mm2). With it, a 5000 um pass, R_Z 16.5 kohm, C_Z
   doubled twice (no-load margin) and the amplifier's tail at 30 uA, the ldo
   alone gave dc / 1 / 5 / 10 MHz 27.1 / 18.4 / 17.2 / 14.7 dB at tt, 13.9 /
   8.8 / 9.0 / 10.4 at ss, 31.1 / 22.1 / 21.1 / 18.7 at ff; margins 62 / 50 /
   51 deg. The whole bench (bias included, and the second VREF pole of
   ldo-amplifier-noise.md) at tt: 19.7 / 18.3 / 17.1 / 14.6 dB; 5 MHz transfer
   0.141 (tt), 0.348 (ss), 0.089 (ff). Not kept: the four-fold lag capacitor
   slowed the start-up preset (its 20 uA sink into 144 pF) and the 2.8 nF took
   longer to charge; VREG did not settle to 1 % within 2.1 us at tt and ss
   (the bench's start-up runs at VDD 1.12 V), nor, with the start-up part alone on the corner's supply, at
   ss and ff.
3. Gate drive range at ss: a 5000-6000 um pass and 4x wider output-mirror
   NMOS (X reaches lower): VREG at 1.12 V, 12 mA rose from 0.969 to 0.980-0.985 V
   at ss (ldo alone), but the 10 MHz rejection at tt fell from 12.3 to 11.0 dB:
   the larger gate lags VDD more behind the 40 uA follower (gate pole about
   50 MHz at 4000 um), and the output mirrors' systematic offset moved VREG by
   +19 mV at ss. Not kept.

Bias part (bias-supply-headroom.md): at ff (-40 C) VREF rose to 0.948 V at
VDD 1.12 V, so VREG was 1.036 V there; with the bias fixed, the whole bench at
ff and 1.12 V gives VREG 1.0015 V and dc / 1 / 5 / 10 MHz 12.5 / 10.0 / 9.5 /
8.6 dB (were -2.1 / 3.8 / 3.5 / 3.2).

Still unmet after these attempts. Committed (bias fixed, C_Z 1.4 x,
ldo-phase-margin.md): corner VDD dc / 1 / 5 / 10 MHz 19.0 / 16.4 / 15.0 /
12.4 dB (tt), 8.2 / 6.9 / 6.1 / 5.0 (ss), 24.4 / 20.2 / 19.1 / 17.0 (ff); at
1.12 V 8.1 / 6.9 / 6.4 / 5.4 (tt), 4.9 / 4.4 / 4.1 / 3.9 (ss), 12.5 / 10.0 /
9.5 / 8.6 (ff); 5 MHz transfer 0.177 / 0.496 / 0.109. The tt dc figure at
1.12 V fell from 11.7 to 8.1 dB: the old bias's VREF had a flat spot near
1.12-1.14 V at tt (0.8974, 0.8972 V), the new one a steady slope (VREF supply
rejection about 22 dB there). What would meet 20 dB near dropout with this pass is a loop
transconductance of about ten times the pass device's gds (400-480 mS at ss,
1.12 V) up to where 7.6 nF of output capacitance takes over at 10 MHz, with
the gate following VDD to a few per cent at 10 MHz: neither fits the 0.2 mA
quiescent budget with a 4000 um gate behind a 40 uA follower.

Fourth round: the NMOS follower with a pumped gate rail (oscillator, doubler,
storage MIM, thick-oxide output stage) was not built; the round went to the
cold gate drive (ldo-gate-drive-cold.md) and its three attempts. The figures
above stand. The device-level figures of the third round's attempt 1 (15.7-22 dB
without the loop at 1.12 V) are still all that is known of it; its gate
voltage at ss -40 C was not measured (1.55 V at ss, 125 C, for 4000/0.13 um),
and with a doubler's rail under 2.24 V at VDD 1.12 V, that is the first thing
to check when it is built.

Fifth round (doc/failures/ldo-gate-drive.md, the cell with the common-source gate drive and a
supply feed-forward, `python3 benches/deslo.py deck benches/ldo.sp --corner C`): least over
dc-10 MHz at 12 mA 26.2 / 14.6 / 24.6 dB (tt / ss / ff), at the loop's draw (5 mA) 27.4 / 16.6 /
24.4 dB; at 1.12 V 14.1 / 12.1 / 15.9 and 17.2 / 14.1 / 19.9 dB; 5 MHz transfer at the draw
0.028 / 0.128 / 0.017. Still unmet at ss and at 1.12 V; at dc the bias's VREF carries 0.10-0.12
of VDD at ss.
