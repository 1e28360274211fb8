# deslo

deslo is a fractional-N clock generator IP in IHP SG13G2 (1.2 V CMOS): a
150 MHz reference in, 3.41-3.54 GHz out, f = 300 MHz x (11 + FCW) for a
16-bit word FCW of 0.368-0.789. It is a type-I loop: a linear Up-only phase
detector with no charge pump, a two-section passive RC filter, a
complementary LC oscillator with a 4-bit MIM band bank and MOS varactors, a
CML divide-by-2 and three TSPC /2/3 cells driven by a pipelined 16-bit
MASH 1-1-1, with its own regulator and bias. The circuits are hand-written
SPICE subcircuits on the kit's devices (blocks/), the logic is SystemVerilog
(rtl/), the benches are plain ngspice decks (benches/).

Status: first cut, typical corner. Every analog block exists as the kit's
transistors and the whole loop locks on transistors at tt; the control logic
beyond the modulator, the fitted model's own runs, the corners and the layout
are later work (signoff/pending lists all of it). At ss the oscillator's heavy
bands 10-15 give no steady oscillation (band 12, run alone, does not start), and at ff the whole loop's first transistor run
finds no DC point; both stand on the pending list with their figures.

## Block diagram

    REF 150 MHz ──┬─────────────────────────────► pfd ──UP──► lpf ──VCTRL──┬──► vco ◄── B[3:0]
                  │                        DIV ──►│ (SEARCH: UP = REF/2)   │     │ TP/TN ◄─► coil (pi model, Q 10)
                  │                          ▲                             ▼     ├──► outbuf ──► spine ──► CLKOUT
                  │                       retime ◄── CK, CKB ── cml_div2 ◄─┼─────┘
                  │                          ▲                   │ CK      vwin ──► LO, HI (25 %, 75 % of VREG)
                  │                          │                ckgate ◄── GATE
                  │                     mmd: 3 x tspc_div23 (/8 ... /15) ── S[2:0]
                  │                          ▲ P[2:0]
                  ├──────────► mod_reg (rank 1 on REF; rank 2 on retime's QD, half a CK after DIV)
                  │                          ▲ C[2:0]
                  └──► mash111 (rtl/, SystemVerilog; in the loop through ngspice's d_cosim)
                       DIV and S[2:0] back to the logic through lshift (1.0 V -> 1.2 V)
    bias (VREF 0.90 V, 2 x 20 uA) ──► ldo ──► VREG 1.0 V for vco, cml_div2, divider path, pfd

The loop's netlist is blocks/deslo.spice (every block with a wire load on
every net between blocks); blocks/tank.spice is the loaded tank (vco, coil,
cml_div2, outbuf, spine), the one subcircuit that both the oscillator bench
and the loop use; blocks/mmd.spice holds the MMD and the divider path with
its modulus hand-off.

## Results at tt

Each figure names the run that made it. "make loop" is `make loop CORNER=tt
FCW=0.58` (benches/deslo.py loop, the same script as signoff's bench loop);
"make model" is `make model CORNER=tt`.

| figure at tt | value | run |
|---|---|---|
| output range, 16 bands, VCTRL 15-85 % of VREG | 3.243-3.760 GHz (the specification's 3.41-3.54 GHz inside) | make model |
| smallest overlap of neighbouring bands | 1.07 % (row band_overlap, min 1.0 %) | make model |
| lock window (25-75 % of VREG) covering 3.41-3.54 GHz | 100 % | make model |
| band step | 0.77-0.97 % | make model |
| Kvco at 25 / 50 / 75 % of VREG, band 8 | 97.6 / 115.8 / 99.0 MHz/V | make model |
| lock point at FCW 0.58 (3.474 GHz) | band 7, VCTRL 0.357 V (35.7 % of VREG) | make loop |
| Kvco at the lock point | 102.3 MHz/V | make loop |
| fit error at the lock point, against the loaded tank run there | -0.027 % (-0.0017 % after the correction) | make loop |
| behavioural settle from 29.3 deg | within 1 deg after 0.59 us | make loop |
| lock drift, ten reference cycles all on transistors | 0.80 deg (row lock_tt, max 5 deg) | make test (signoff's bench loop at tt); make loop gave 0.79 deg when its first placement run started REF unshifted |
| current from the 1.2 V supply, whole loop in lock | 6.54 mA | make loop |
| VREG in the running loop | 0.997 V, 1.2 mV span over the ten cycles | make loop |
| wrong moduli, divider edge at 7 % and 93 % of T | 0 (row mod_handoff; 0 at ss and ff too) | bench handoff (`python3 benches/deslo.py bench modreg`) |
| largest modulator spur, six words | -68.4 dBc (row mash_spur, max -60 dBc) | bench mash (`python3 model/mash_spectrum.py`) |
| regulator output noise at 10 kHz / 1 MHz | 171.5 / 33.3 nV/rtHz (budget 35: a miss, on the pending list) | make model |
| output edges at the spine's far end, 3.41 GHz | rise 89.6 ps, fall 90.2 ps (budget 90 ps: fall misses) | make model |

Not met, or not built yet: see `signoff/pending`, which CI prints in full.

Plots (committed, each made by the run named): doc/tuning_curves_tt.png,
the loaded tank's 16 bands at tt (make model CORNER=tt);
doc/lock_transient_tt.png, the settle on the behavioural loop and the ten
cycles on transistors (make loop CORNER=tt FCW=0.58, run before the first
placement run started REF half a period in: 0.79 deg).

## Set-up

    make loop CORNER=tt FCW=0.58    # the main job: settle on the fitted behavioural loop, then ten cycles on transistors
    make test                       # the tests: pytest, then signoff run signoff/deslo.toml

`make loop` takes CORNER (tt, ss or ff) and FCW (0.368-0.789); anything else
stops with a message before anything runs. `make model CORNER=tt` runs every
block's bench and prints the oscillator rows. `make relock`, `budget`,
`layout` and `datasheet` are not built yet and say so.

Needs ngspice 45 (with XSPICE and d_cosim), Icarus Verilog, the IHP SG13G2
kit under $PDK_ROOT, Python 3.11 with numpy, scipy, matplotlib and pytest
(`.ci/run` installs them), and the sign-off tool `signoff`, which the project
needs and does not contain: `make test` ends with `signoff run
signoff/deslo.toml`, whose last line is the verdict. Only SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed stands on the
pending list.

## Layout of the repository

    blocks/      one subcircuit a file (15 listed cells), parents tank, mmd, deslo
    benches/     a plain ngspice deck per block; deslo.py, the model and loop benches
    rtl/         mash111.sv
    model/       the modulator's reference model, spectrum check and d_cosim include
    signoff/     deslo.toml (configuration), deslo.limits.toml (locked copy), pending
    tests/       pytest, the modulator's SystemVerilog bench, planted faults
    doc/        review.md (the review table), failures/ (each design failure), plots
