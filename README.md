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
only) stands in the loop and model benches in place of its schematic. The
noise budget (`make budget`, doc/noise_budget.md) and the logic's OpenROAD
flow (`make flow`, flow/) are built, and `make datasheet` writes
doc/datasheet.md from the last sign-off run. `make test` runs `signoff run`
on each configuration: signoff/pfd.toml (the drawn detector) and
signoff/deslo.toml (the loop and the logic). Only SIGNOFF PASS is signed
off; SIGNOFF OPEN means that all that fails stands on signoff/pending, which
CI prints. In the `.ci/run` of commit 279b0cb on a clean clone (72 min 2 s
on 8 cores), pfd.toml ended SIGNOFF PASS and deslo.toml SIGNOFF OPEN.
Unmet and standing on the pending list with their best figures and
attempts: lock at ff (5.69 degree against 5) and model_match (27-46 %
against 20 %) on transistors, supply_ripple (21-23 ps pp against 5 ps), jitter at ff (3.17 ps rms against 2.5, an estimate; 1.44
at ss, 2.22 at tt: the oscillator's tail flicker), and the four flow rows:
the flow's detailed routing of the logic (about 8,800 cells) does not finish
within its bench's 35 minutes, and the RTL misses setup at the slow corner
by about 2.9 ns in the band table's arithmetic. The block budgets that miss
are listed there too.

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
sign-off runs of `.ci/run` on a clean clone of commit 279b0cb on 2026-12-21
(`make test`: `signoff run signoff/deslo.toml`, build/signoff/deslo/spec/values.csv,
SIGNOFF OPEN; `signoff run signoff/pfd.toml`, SIGNOFF PASS; the whole `.ci/run`
took 72 min 2 s on 8 cores, over the 60 minutes aimed at: signoff/pending,
budget.bench_runtime). In both, the phase detector is its drawn layout's
extraction (capacitance only); every other block is its schematic. In
brackets, the row's figure in the sign-off run of commit 1b89242 on the
detector's schematic, where it differs. Source: *model* is the behavioural
loop (model/) with the logic co-simulated, its parameters measured by the
block benches in the same run at the same corner (the detector's from its
extraction); the jitter rows are the noise budget's estimate in the same
bench; *extracted* is a transistor simulation of the schematics with the
detector's extraction (the whole loop for the loop rows, the detector alone
for linearity); *schematic* is a transistor simulation of schematics alone;
*RTL* is the logic's simulation. Rows marked unmet stand on signoff/pending
with their reasons. doc/lock_transient_tt.png is from the loop bench at tt
on the tree of commit 7a81685, outside signoff.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| fosc_low, GHz | <= 3.41 | 3.27 | 3.22 | 3.28 | model (oscillator bench) |
| fosc_high, GHz | >= 3.54 | 3.71 | 3.69 | 3.68 | model (oscillator bench) |
| band_overlap, % | >= 1.0 | 1.37 | 1.14 | 1.49 | model (oscillator bench) |
| lock_window_cover, % | >= 100 | 100 | 100 | 100 | model (oscillator bench) |
| lock_point_low, % of VREG | >= 25 | 45.3 | 42.9 | 47.7 | model |
| lock_point_high, % of VREG | <= 75 | 59.8 | 56.2 | 52.0 | model |
| bandwidth_min, MHz | >= 0.6 | 1.35 | 1.33 | 1.36 | model |
| bandwidth_max, MHz | <= 1.5 | 1.46 | 1.42 | 1.43 | model |
| peaking, dB | <= 2.0 | 0.136 | 0.712 (0.688) | 0 | model |
| peaking_typical (project row for the planted filter fault), dB | <= 2.0 | 0.136 | - | - | model |
| relock, us | <= 4.0 | 1.83 (1.89) | 2.36 (2.37) | 1.78 (1.87) | model |
| cold_start, us | <= 20 | 8.56 | 9.07 | 9.07 | model |
| lock_flag, ppm | <= 10 | 6.25 (6.36) | 6.11 (5.91) | 6.81 (6.83) | model |
| jitter (estimate), ps rms 10 kHz-40 MHz | <= 2.5 | 2.22 | 1.44 | 3.17 | model (the noise budget: ISF and .noise, doc/noise_budget.md); unmet at ff |
| reference_spur, dBc | <= -40 | -77.3 | -81.3 | -73.9 | extracted (detector and filter bench at the lock point, the oscillator gain there) |
| fractional_spur, dBc | <= -45 | -68.6 | -70.8 | -67.5 | model |
| supply_ripple, ps pp | <= 5 | 21.0 | 22.5 | 21.6 | model (unmet) |
| lock, degree | <= 5 | 0.912 (0.869) | 0.851 (0.698) | 5.69 (5.65) | extracted; unmet at ff |
| lock_typical, degree | <= 5 | 0.912 (0.869) | - | - | extracted |
| lock_count, periods | 0 | 0 | 0 | 0 | extracted |
| model_match, % | <= 20 | 26.8 (25.1) | 45.5 (41.6) | 35.2 (33.8) | extracted, whole loop against the model; unmet |
| power, mW | <= 32 | 8.32 | - | - | extracted |
| linearity (pfd.lin_err_pct), % | <= 1 | 0.060 | 0.400 | 0.097 | extracted (the drawn detector alone) |
| pfd.area_um2, um2 | | 615.1 | - | - | layout (31.16 x 19.74 um) |
| pfd DRC errors, LVS | 0, match | 0, match | - | - | layout (signoff's drc, the kit's KLayout deck; its lvs, Magic and Netgen) |
| logic_bench, failures | 0 | 0 | - | - | RTL |
| logic_reset, unknown outputs | 0 | 0 | - | - | RTL |
| logic_setup, logic_hold, logic_drc, logic_lvs | >= 0 ns, >= 0 ns, 0, 0 | not measured | - | - | routed logic (bench flow): its detailed routing does not finish within the bench's 35 minutes; setup about -2.9 ns after placement, outside CI; unmet |
| mod_handoff, wrong moduli | 0 | 0 | 0 | 0 | schematic (divider path) |
| mash_spur, dBc | <= -60 | -68.4 | - | - | RTL |
| vwin_threshold_mismatch, % (worst of 30 samples) | <= 1.0 | 0.775 | - | - | schematic, 30 fixed-seed mismatch samples at tt |
| stretch: jitter_stretch (estimate), ps rms | <= 1.5 | 2.22 | 1.44 | 3.17 | model; missed at tt and ff |
| stretch: relock_stretch, us | <= 2.0 | 1.83 (1.89) | 2.36 (2.37) | 1.78 (1.87) | model; missed at ss |
| stretch: power_stretch, mW | <= 12 | 8.32 | - | - | extracted |
| stretch: reference_spur_stretch, dBc | <= -60 | -77.3 | -81.3 | -73.9 | extracted, as reference_spur |

Plots: doc/tuning_curves_tt.png (the oscillator bench's grid, `make model`),
doc/lock_transient_tt.png (the loop bench at tt with the extracted detector,
`make loop`), doc/phase_noise_ss.png (the noise budget by source at ss,
`make budget CORNER=ss`) and doc/pfd_layout.png (the drawn detector, `make
layout-png`), each naming its run in its title. The datasheet,
doc/datasheet.md, is generated by doc/datasheet.py (`make datasheet`) from
the last sign-off run.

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
doc/pfd_layout.png. `make budget CORNER=ss` prints the phase-noise and jitter
budget at the corner (an estimate: the oscillator's impulse sensitivity from
charge kicks and .noise at its cycle's bias points, the edges', regulator's,
bias's and filter's noise from .noise, the modulator's own sequence, an
assumed reference floor, through the loop fitted in the same run) and draws
doc/phase_noise_CORNER.png; `make flow` takes the control logic through
OpenROAD-flow-scripts on the kit's platform and the kit's KLayout DRC and
LVS (flow/run.py); `make datasheet` writes doc/datasheet.md from
build/signoff/ (the last `make test`).

Needs ngspice 45 (with XSPICE, d_cosim and vlnggen), OpenVAF, Verilator,
Icarus Verilog, Yosys (with read_slang), OpenROAD and OpenROAD-flow-scripts
under $FLOW_HOME (the logic's flow), KLayout (the kit's DRC and LVS decks)
and its Python module (under $PYTHON_EXE, for the layout's picture), Magic,
the IHP SG13G2 kit under $PDK_ROOT, Python 3.11 with numpy, scipy,
matplotlib and pytest (`.ci/run` installs the Python packages), and the
sign-off tool `signoff`, which the project needs and does not contain. `make test` runs it whole on each configuration in signoff/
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
    flow/        the logic's flow: run.py (the bench), config.mk, constraint.sdc and the flow's hooks
    layout/      pfd.tcl (the detector drawn from the kit's Magic PCells), png.py (its picture),
                 mirror.py (the REF and DIV paths' drawn wiring side by side)
    signoff/     deslo.toml and pfd.toml (configurations), deslo.limits.toml and
                 pfd.limits.toml (locked copies), pending
    tests/       pytest, SystemVerilog benches, cases/ (inputs the project writes), faults/
    doc/         design_review.rst (the review table), failures/ (each design failure),
                 a note per block group (vco.md, ldo.md, pfd_lpf_vwin.md, divider.md,
                 outbuf.md), noise_budget.md, the datasheet (datasheet.md, generated by
                 datasheet.py), plots
