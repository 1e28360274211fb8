# bias: bandgap core latched with PG near VSS

Seen: benches/bias.sp at tt, first run: VREF 1.18 V, IB1/IB2 95/148 uA, 0.43 mA
from VDD. The core's PMOS gate line PG sat at 0.15 V with every amplifier device
in triode.

Cause: the core amplifier's tail was fed from the core itself (a PMOS on PG into
the tail diode). With PG low the tail current grows, the input pair goes into
triode and the amplifier's output (PG) stays low: a second, self-consistent dc
state.

Fix: the amplifier tail is biased by a 190 kohm rhigh into its diode (about
4 uA, independent of PG), switched off by a PMOS when EN is low; the start-up
circuit senses VREF_RAW instead of the tail bias. VREF is now 0.901 V at tt.
