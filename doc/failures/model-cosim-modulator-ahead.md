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

**Seen again.** The loop bench's restart of the model in its settled lock (phase_step from
settle's state, tt, FCW 0.58, band 7 of an earlier run's figures): with 8 extra clocks the
moduli matched the sequence at 13 and the repeat with 3 clocks at 3; with 6 at 11; with 5 the
count held. At the lock point's own start (lock_state) 4 to 8 clocks held and 9, 10, 12, 16
read 1, 2, 3, 4 edges ahead (build/run/loopmodel/probe). Cause still not found.

**Fix there.** The loop bench tries 8, 5, 4 and 3 clocks in turn and takes the first at which
the run stands at its count; the transistor run's modulator burst follows that count, so
both runs send the same moduli cycle for cycle. None holding stops the bench with the counts
tried.
