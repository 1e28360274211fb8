# bias: start-up follower left VREF 14-37 mV short, or floated a node

Seen (benches/bias.sp, tt), in turn:
1. A one-stage 5-transistor follower charging the 100 pF filter cap left VREF
   23 mV below VREF_RAW (14 mV with 1 um devices, and 3 um devices made VREF_RAW
   itself slow through their gate capacitance). The residue then decays with the
   filter's time constant (ms), far past the 1 us budget.
2. With 4/8 um transmission gates in the path, their 3 kohm against 100 pF slowed
   the charge so the pulse ended before VREF arrived.
3. A two-stage follower whose 80/1 output PMOS needed VSD 0.37 V stalled 37 mV
   short: above VREF there is only 0.3 V (0.24 V at 1.14 V).
4. After the pulse the Miller cap kicked the idle output node above VDD; a PMOS
   switch then leaked into VREF.

Cause: a single stage's error is (mirror level - output) / gain = 0.3 V / 20;
switch resistance and output headroom were not sized for 100 pF and 0.3 V.

Fix: two-stage Miller follower whose second-stage gate sits at its mirror's own
level (no systematic offset), second stage sized for Vov 0.17 V, 6 pF Miller cap;
a PMOS-only T-switch (80 um gates, about 150 ohm) whose middle node is held at
VREF_RAW when off, so the off gate sees no voltage; the idle output node pulled
to VSS, with the second stage shut off about 1 ns after the switch opens. VREF
now settles to 0.5 % in 0.53 us (tt).
