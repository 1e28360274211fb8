# mash: co-simulation runs with no modulator when the .vvp is not found

**Seen.** A deck whose include (model/mash_cosim.spice) held
`sim_args=["$ROOT/build/cosim/mash_cosim.vvp"]`, run at tt through benches/deslo.py: vvp printed
"$root/build/cosim/mash_cosim.vvp: Unable to open input file", d_cosim warned "mismatched
XSPICE/co-simulator input counts: 19/0", and the transient ran to the end with C held at 0
(modulus 8 for ever) and exit status 0.

**Cause.** The runner fills `$ROOT` in the deck only, not in files it includes; ngspice does not
expand environment variables in model strings and lowercases them; and a d_cosim whose
simulation fails to load is not an error to ngspice.

**Fix.** The `.model mash_cosim_vvp d_cosim ...` line is in the include and names the .vvp
relative to the run folder (`sim_args=["mash_cosim.vvp"]`), so no path with capitals or `$ROOT`
reaches ngspice; benches/deslo.py copies build/cosim/mash_cosim.vvp into every run folder whose
deck names it, and stops if it is not built. The runner also fails a run whose log shows vvp's
"Unable to open input file" or d_cosim's "mismatched XSPICE/co-simulator" counts. The check deck
still ends with an error when C does not move (tried with a wrong path: "C does not move", exit 1).
