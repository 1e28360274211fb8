# model: the co-simulated modulator ran ahead of its clocks

**Seen.** Preset runs at FCW 0.368 (tt, build/run/model/tt4/wander_0.368) started 70 mV off
their lock and read a 16-cycle wander of 26 ppm rms; the divider's moduli matched
model/mash_ref.py's sequence five edges later than the modulator's clocks gave (at 0.58 and
0.789 they matched with no shift). The same wrapper and stimulus in Icarus give the
reference sequence edge by edge, and two clocks during reset did not change it.

**Cause.** Not found: the shift appears only in the Verilator co-simulation, for some words.

**Fix.** Every preset run aligns the moduli it ran with the reference sequence
(modulator_lag); when they lead, the run is repeated with that many fewer clocks before the
first REF edge and must then stand at the count asked for, else it stops. The 0.368 wander
then reads 2.7 ppm rms.
