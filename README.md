# deslo

deslo is a fractional-N clock generator IP in IHP SG13G2 (1.2 V CMOS,
-40 to 125 C): a 150 MHz reference in, 3.41-3.54 GHz out, f = 300 MHz x
(11 + FCW) for a 16-bit word FCW of 0.368-0.789. It is a type-I loop: a
linear Up-only phase detector with no charge pump, a two-section passive RC
filter, a tail-fed LC oscillator with a 4-bit MIM band bank and MOS
varactors, a CML divide-by-2 and three TSPC /2/3 cells driven by a pipelined
16-bit MASH 1-1-1, with its own regulator and bias, and control logic in
SystemVerilog (start-up sequencer, band search by counting, band table, lock
detector, registers). The circuits are hand-written SPICE subcircuits on the
kit's devices (blocks/), the logic is synthesisable SystemVerilog (rtl/), the
benches are plain ngspice decks (benches/), and the behavioural model is an
ngspice netlist with a Verilog-A oscillator and the logic co-simulated
through Verilator (model/).

Status: every block, the whole loop and the control logic are built and
simulated; the phase detector is drawn (layout/pfd.tcl, Magic on the kit's
PCells) and signed off as a drawn block, and its extraction (capacitance
only) stands in the loop and model benches in place of its schematic.
`make test` runs `signoff run` on each configuration: signoff/pfd.toml (the
drawn detector) and signoff/deslo.toml (the loop). Only SIGNOFF PASS is
signed off; SIGNOFF OPEN means that all that fails stands on signoff/pending,
which CI prints. In the `.ci/run` of commit 403592a on a clean clone (58 min
54 s on 8 cores), pfd.toml ended SIGNOFF PASS (no DRC error, LVS matched,
linearity met at every corner, its planted open via caught by LVS) and
deslo.toml SIGNOFF OPEN: not signed off, every row that failed stands on
the pending list. With the extracted detector the loop holds the rows it
held with the schematic: lock at ff stays unmet (5.65 degree against 5) and
model_match stays unmet (27-46 % against 20 %, 1-4 points above the
schematic's); supply_ripple is unmet too (21-22 ps pp against 5 ps), with
the block budgets listed on signoff/pending. Not built yet: the noise budget
and its jitter row, the logic's OpenROAD flow and the datasheet. The model
bench and the loop bench take longer than their budgets
(signoff/pending, budget.bench_runtime).

## Block diagram

    REF 150 MHz --+--------------------------------> pfd --UP--> lpf --VCTRL--+--> vco <-- B[3:0], VREF
                  |                          DIV -->| (SEARCH: UP = REF/2)    |     | TP/TN <-> coil (pi model, Q 10)
                  |                           ^                               v     +--> outbuf --> spine --> CLKOUT
                  |                        retime <-- CK, CKB -- cml_div2 <---+-----+
                  |                           ^                  | CK         vwin --> LO, HI (27 %, 73 % of VREG)
                  |                           |               ckgate <-- GATE
                  |                      mmd: 3 x tspc_div23 (/8 ... /15) -- S[2:0]
                  |                           ^ P[2:0]
                  +---------> mod_reg (rank 1 on REF; rank 2 on retime's QD, half a CK after DIV)
                  |                           ^ C[2:0]
                  +--> deslo_ctrl (rtl/): mash111, seq, bandsearch, bandtable, lockdet, regs
                       in: DIV, S[2:0] (through lshift, 1.0 V -> 1.2 V), LO, HI, register bus
                       out: C[2:0], B[3:0], SEARCH, GATE, EN_BIAS, EN_LDO, LOCK
    bias (VREF 0.90 V, 2 x 20 uA) --> ldo --> VREG 1.0 V for vco, cml_div2, divider path, pfd

blocks/deslo.spice is the whole analog loop (every block, a wire load on
every net between blocks); blocks/tank.spice is the loaded tank (vco, coil,
cml_div2, outbuf, spine), the one subcircuit that both the oscillator bench
and the loop use; blocks/mmd.spice is the MMD and blocks/divpath.spice the
divider path with its modulus hand-off.

## Results

Each figure is the worst over the words and starts its row names, from the
sign-off runs of `.ci/run` on a clean clone of commit 403592a on 2026-12-21
(`make test`: `signoff run signoff/deslo.toml`, build/signoff/deslo/spec/values.csv,
SIGNOFF OPEN; `signoff run signoff/pfd.toml`, SIGNOFF PASS; the whole `.ci/run`
took 58 min 54 s on 8 cores). In both, the phase detector is its drawn
layout's extraction (capacitance only); every other block is its schematic.
In brackets, the row's figure in the sign-off run of commit 1b89242 on the
detector's schematic, where it differs. Source: *model* is the behavioural
loop (model/) with the logic co-simulated, its parameters measured by the
block benches in the same run at the same corner (the detector's from its
extraction); *extracted* is a transistor simulation of the schematics with
the detector's extraction (the whole loop for the loop rows, the detector
alone for linearity); *schematic* is a transistor simulation of schematics
alone; *RTL* is the logic's simulation. Rows marked unmet stand on
signoff/pending with their reasons. The same figures came from the loop
bench at each corner run outside signoff on the tree of commit 7a81685 (tt's
run drew doc/lock_transient_tt.png).

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| fosc_low, GHz | <= 3.41 | 3.27 | 3.22 | 3.28 | model (oscillator bench) |
| fosc_high, GHz | >= 3.54 | 3.71 | 3.69 | 3.68 | model (oscillator bench) |
| band_overlap, % | >= 1.0 | 1.37 | 1.14 | 1.49 | model (oscillator bench) |
| lock_window_cover, % | >= 100 | 100 | 100 | 100 | model (oscillator bench) |
| lock_point_low, % of VREG | >= 25 | 45.3 | 42.8 | 47.7 | model |
| lock_point_high, % of VREG | <= 75 | 59.8 | 56.2 | 52.0 | model |
| bandwidth_min, MHz | >= 0.6 | 1.35 | 1.33 | 1.36 | model |
| bandwidth_max, MHz | <= 1.5 | 1.46 | 1.41 | 1.43 | model |
| peaking, dB | <= 2.0 | 0.136 | 0.695 (0.688) | 0 | model |
| peaking_typical (project row for the planted filter fault), dB | <= 2.0 | 0.136 | - | - | model |
| relock, us | <= 4.0 | 1.83 (1.89) | 2.36 (2.37) | 1.78 (1.87) | model |
| cold_start, us | <= 20 | 8.56 | 9.07 | 9.07 | model |
| lock_flag, ppm | <= 10 | 6.09 (6.36) | 5.91 | 6.84 (6.83) | model |
| jitter, ps rms | <= 2.5 | not built | not built | not built | (noise budget, later work) |
| reference_spur, dBc | <= -40 | -77.3 | -81.3 | -73.9 | extracted (detector and filter bench at the lock point, the oscillator gain there) |
| fractional_spur, dBc | <= -45 | -68.6 | -70.8 | -67.5 | model |
| supply_ripple, ps pp | <= 5 | 21.0 | 22.2 | 21.6 | model (unmet) |
| lock, degree | <= 5 | 0.930 (0.869) | 0.854 (0.698) | 5.65 | extracted; unmet at ff |
| lock_typical, degree | <= 5 | 0.930 (0.869) | - | - | extracted |
| lock_count, periods | 0 | 0 | 0 | 0 | extracted |
| model_match, % | <= 20 | 27.1 (25.1) | 45.5 (41.6) | 34.9 (33.8) | extracted, whole loop against the model; unmet |
| power, mW | <= 32 | 8.32 | - | - | extracted |
| linearity (pfd.lin_err_pct), % | <= 1 | 0.060 | 0.400 | 0.097 | extracted (the drawn detector alone) |
| pfd.area_um2, um2 | | 615.1 | - | - | layout (31.16 x 19.74 um) |
| pfd DRC errors, LVS | 0, match | 0, match | - | - | layout (signoff's drc, the kit's KLayout deck; its lvs, Magic and Netgen) |
| logic_bench, failures | 0 | 0 | - | - | RTL |
| logic_reset, unknown outputs | 0 | 0 | - | - | RTL |
| logic_setup, logic_hold, logic_drc, logic_lvs | | not built | | | (the logic's flow, later work) |
| mod_handoff, wrong moduli | 0 | 0 | 0 | 0 | schematic (divider path) |
| mash_spur, dBc | <= -60 | -68.4 | - | - | RTL |
| vwin_threshold_mismatch, % (worst of 30 samples) | <= 1.0 | 0.775 | - | - | schematic, 30 fixed-seed mismatch samples at tt |
| stretch: relock_stretch, us | <= 2.0 | 1.83 (1.89) | 2.36 (2.37) | 1.78 (1.87) | model; missed at ss |
| stretch: power_stretch, mW | <= 12 | 8.32 | - | - | extracted |
| stretch: reference_spur_stretch, dBc | <= -60 | -77.3 | -81.3 | -73.9 | extracted, as reference_spur |

Plots: doc/tuning_curves_tt.png (the oscillator bench's grid, `make model`),
doc/lock_transient_tt.png (the loop bench at tt with the extracted detector,
`make loop`) and doc/pfd_layout.png (the drawn detector, `make layout-png`),
each naming its run in its title.

## Set-up

    make loop CORNER=tt FCW=0.58    # the main job: settle on the fitted model, then the loop on transistors
    make test                       # the tests: pytest, and signoff run on signoff/pfd.toml and signoff/deslo.toml

`make loop` takes CORNER (tt, ss or ff) and FCW (0.368-0.789); anything else
stops with a message before anything runs. `make relock FCW=0.789
CORNER=tt` steps the word across the range on the model and prints the
relock time; `make model CORNER=tt` runs every block bench and the model's
runs; `make logic` runs the control logic's bench and reset test. `make
layout CORNER=tt` draws the phase detector (layout/pfd.tcl in Magic, into
build/layout/), runs its DRC, LVS and extraction through `signoff run
signoff/pfd.toml --only drc,lvs,pex`, and runs the loop at CORNER on the
extracted detector, printing the lock figures; `make layout-png` redraws
doc/pfd_layout.png. `make budget` and `datasheet` are not built yet and say
so.

Needs ngspice 45 (with XSPICE, d_cosim and vlnggen), OpenVAF, Verilator,
Icarus Verilog, Yosys, Magic, KLayout's Python module (under $PYTHON_EXE, for
the layout's picture), the IHP SG13G2 kit under $PDK_ROOT, Python 3.11 with
numpy, scipy, matplotlib and pytest (`.ci/run` installs the Python
packages), and the sign-off tool `signoff`, which the project needs and does
not contain. `make test` runs it whole on each configuration in signoff/
(pfd.toml, the drawn detector, kind analog; deslo.toml, the loop, kind
models) and prints both verdicts, deslo's last, so its last line is deslo's
verdict; it fails unless pytest passes and each verdict is SIGNOFF PASS or
SIGNOFF OPEN. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed stands on the pending list (signoff/pending), which
CI prints in full.

## Layout of the repository

    blocks/      one subcircuit a file (15 listed cells); parents tank, mmd, divpath, deslo
    benches/     a plain ngspice deck per block and per loop run; Python, a module a job:
                 spice.py (a deck at a corner), blocks.py, tuning.py, tloop.py, settle.py,
                 plots.py, logic.py, and deslo.py, the command front of the benches
    rtl/         deslo_ctrl and its modules, mash111
    model/       the behavioural loop (deslo_loop.spice, deslo_osc.va, deslo_ctrl_cosim.sv)
                 and run.py; the modulator's reference model and spectrum check
    layout/      pfd.tcl (the detector drawn from the kit's Magic PCells), png.py (its picture),
                 mirror.py (the REF and DIV paths' drawn wiring side by side)
    signoff/     deslo.toml and pfd.toml (configurations), deslo.limits.toml and
                 pfd.limits.toml (locked copies), pending
    tests/       pytest, SystemVerilog benches, cases/ (inputs the project writes), faults/
    doc/         design_review.rst (the review table), failures/ (each design failure),
                 a note per block group (vco.md, ldo.md, pfd_lpf_vwin.md, divider.md,
                 outbuf.md), plots
