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
about 9x the MIM density; the brief asks for MIM), a faster loop (needs a gate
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
