# vwin: RC-isolated StrongARM inputs kick VCTRL little but remember the last decision

Seen: benches/vwin.sp at tt, first version: each StrongARM input fed through
200k rppd with a 100 fF local MIM cap (tau 20 ns), the taps through the same.
The HI output rose at VCTRL ~0.760 V and fell at ~0.741 V: 19 mV of
hysteresis on a 0.75 V threshold, about 2 % of VREG between the two trips;
LO showed 12 mV. Without the isolation a scratch run put 2-3 fC a cycle into
VCTRL (several mV on the filter's 0.64 pF last C, a 150 MHz ripple larger
than the filter's own). The first preamp version (no cascodes) put 0.87 fC
and 1.4 mV pp on VCTRL: its output nodes took 0.5 V kicks and passed them
back through the input pair's Cgd. With cascodes but a 90k LO load (output
common mode 0.45 V, only 0.1 V below the cascodes' sources), the kicks turned
the LO cascodes round: 0.23 fC and 0.36 mV pp on VCTRL.

Cause: the StrongARM's kick on its inputs (tail and drain swings through
Cgs and Cgd) differs with the side that wins. Behind 200k and 100 fF the
kick does not recover within a REF cycle, so each input carries a residue of
the last decision: a memory, seen as hysteresis. The taps' and VCTRL's
different source impedances make the residues unequal too.

Fix: a static resistor-loaded preamp (gain ~5) before each StrongARM, with
cascodes (gates at the rails) so the kicks on the preamp's outputs stop at
the cascodes' low-impedance sources, and the LO loads at 60k so the output
common mode (0.27 V) stays 0.25 V below those sources. No isolation
resistors. benches/vwin.sp at tt: kick 0.037 fC a cycle, 75 uV pp on VCTRL
(last C ~0.52 pF) with UP flat; hysteresis then came from the latch (see
vwin-latch-load-hysteresis.md).
