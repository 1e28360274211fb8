# loop bench: the tank's decks lost their VREF

**Seen.** `benches/deslo.py loop --corner tt --fcw 0.58` at 82e0b21 stopped in its first
band run: `loop_band.sp: ngspice failed (exit 1): Error: incomplete or empty netlist`.

**Cause.** The tank gained a VREF port (3f745e4); the oscillator benches drive it at 0.9 V,
but the loop bench's two tank decks (loop_band.sp, loop_tank.sp) still instantiated the tank
with 13 nets. The whole loop (loop.sp) takes VREF from the bias inside deslo.

**Fix.** Both decks drive VREF at 0.9 V, as osc_point.sp does (d0d41d4). The tt loop run of
this round was made in a copy of the tree at e4f1f36 with that same change.
