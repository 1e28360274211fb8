# loop bench: the tank's decks lost their VREF

**Seen.** `benches/deslo.py loop --corner tt --fcw 0.58` at 82e0b21 stopped in its first
band run: `loop_band.sp: ngspice failed (exit 1): Error: incomplete or empty netlist`.

**Cause.** The tank gained a VREF port (3f745e4, the oscillator's reference current from a
VREF follower); the oscillator benches drive it at 0.9 V, but the loop bench's two tank decks
(benches/loop_band.sp, benches/loop_tank.sp) still instantiate the tank with 13 nets. The
whole loop (benches/loop.sp) takes VREF from the bias inside deslo and is not touched.

**Fix.** Both decks get `.param vref=0.9`, `Vref vref 0 {vref}` and `vref` on their Xtank
line, as osc_point.sp has it (the curve and its point runs then share VREF). The loop runs of
this round were made in a copy of the tree with that change (build/run/loopmodel/wt, patch
build/run/loopmodel/loop_decks_vref.patch); the decks in the tree still want it.
