# ldo: start-up waited for the slow lag integrator

Seen: benches/ldo.sp at tt, EN_LDO 1 us after EN_BIAS, 167 ohm load:
1. The lag node Z (150 pF) started where the dc operating point with VREF = 0
   left it (0.84 V, against 0.25 V needed at 6 mA) and the amplifier's 5 uA
   slewed it at 0.03 V/us: VREG was still 0 at 4 us.
2. A replica preset (pass / 1000, follower / 8) was right in dc, but its 5 uA
   sink could not pull the node back after it overshot: preset 45 mV off, VREG
   crept from 0.91 to 0.99 V over 2.5 us.

Cause: the lag network's integrator (needed for dc gain with the output pole
dominant) is slow by design: its zero must sit below the no-load unity gain
(about 1 MHz).

Fix: while EN is low, Z rests on X0 from a 4x stronger replica (pass / 250,
follower / 2) that is on only while EN is low; X0 rests at VSS until VREF exists
and the replica's follower diode then pulls it up with mA of overdrive. The
lag's gain above the zero was raised from 0.55 to 1.6 (R_Z 11 kohm) and C_Z cut
to about a fifth, which shortens the tail. VREG now settles to 1 % in 0.29 us
after EN_LDO (tt, 6 mA).
