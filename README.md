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
doc/datasheet.md from the last sign-off run. The oscillator's tail gate is
filtered (2.2 kHz, bypassed while SEARCH is high from reset through the band
search) and pulled to its bias by a comparator-driven pull-down while the
regulator starts, so the tank runs 0.09-0.17 us after EN_LDO (the .ci/run
of commit 1391d5a), well before the band search's first window 2.0 us after
it (benches/osc_start.sp, rows osc_start and osc_start_gate; doc/vco.md,
section Tail gate filter). `make
test` runs `signoff run` on each configuration: signoff/pfd.toml (the drawn
detector) and signoff/deslo.toml (the loop and the logic). Only SIGNOFF PASS
is signed off; SIGNOFF OPEN means that all that fails stands on
signoff/pending, which CI prints. In the `.ci/run` of commit 1391d5a on a
clean clone (48 min 49 s on 8 cores) pfd.toml ended SIGNOFF PASS and
deslo.toml SIGNOFF OPEN. Unmet and standing on the pending list with their
best figures and attempts: model_match on transistors (40.2/16.4/93.1 % at
tt/ss/ff against 20 %: the transistor loop's start, design review R22),
supply_ripple (8.2-11.3 ps pp against 5: the output buffer's supply delay
alone is 7.3-9.7 ps pp, fourteen recorded attempts), and the four flow rows
(the logic routes, but its slow corner misses setup by 4.5 ns and its
check_setup report is not clean, so the flow prints no figure). The block
budgets that miss are listed there too.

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
sign-off runs of `.ci/run` on a clean clone of commit 1391d5a on 2026-12-23
(`make test`: `signoff run signoff/deslo.toml`, build/signoff/deslo/spec/values.csv,
SIGNOFF OPEN; `signoff run signoff/pfd.toml`, SIGNOFF PASS; the whole `.ci/run`
took 48 min 49 s on 8 cores). In both, the phase detector is its drawn layout's
extraction (capacitance only); every other block is its schematic. Source:
*model* is the behavioural loop (model/) with the logic co-simulated, its
parameters measured by the block benches in the same run at the same corner
(the detector's from its extraction, the oscillator's start from the loaded
tank's start bench); the jitter rows are the noise budget's estimate in the
same bench; *extracted* is a transistor simulation of the schematics with the
detector's extraction (the whole loop for the loop rows, the detector alone
for linearity); *schematic* is a transistor simulation of schematics alone
(the start rows: bias, regulator and loaded tank from the supply's ramp);
*RTL* is the logic's simulation. Rows marked unmet stand on
signoff/pending with their reasons. doc/lock_transient_tt.png is from the
loop bench at tt on the tree of commit 7a81685, outside signoff.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| fosc_low, GHz | <= 3.41 | 3.27 | 3.23 | 3.29 | model (oscillator bench) |
| fosc_high, GHz | >= 3.54 | 3.71 | 3.70 | 3.69 | model (oscillator bench) |
| band_overlap, % | >= 1.0 | 1.36 | 1.13 | 1.48 | model (oscillator bench) |
| lock_window_cover, % | >= 100 | 100 | 100 | 100 | model (oscillator bench) |
| lock_point_low, % of VREG | >= 25 | 43.2 | 41.7 | 42.3 | model |
| lock_point_high, % of VREG | <= 75 | 57.8 | 55.4 | 57.4 | model |
| bandwidth_min, MHz | >= 0.6 | 1.38 | 1.35 | 1.32 | model |
| bandwidth_max, MHz | <= 1.5 | 1.47 | 1.43 | 1.39 | model; met at the words 0.368, 0.58 and 0.789; over the word range not measured (review R25), and missed at lock points near the top of the Kvco spread (budget.vco_kvco_spread) |
| peaking, dB | <= 2.0 | 0.155 | 0.745 | 0 | model |
| peaking_typical (project row for the planted filter fault), dB | <= 2.0 | 0.155 | - | - | model |
| relock, us | <= 4.0 | 1.91 | 2.37 | 1.78 | model |
| cold_start, us | <= 20 | 8.56 | 9.07 | 8.56 | model, its oscillator started as the start bench's tank |
| osc_start (project row), EN_LDO to a 0.3 V swing, us | <= 1.0 | 0.116 | 0.171 | 0.085 | schematic (benches/osc_start.sp) |
| osc_start_gate (project row), XMT's vsg at the first window less its settled value, mV | -3 to 3 | 0.70 | -1.54 | 0.88 | schematic (benches/osc_start.sp) |
| lock_flag, ppm | <= 10 | 6.18 | 6.10 | 6.59 | model |
| jitter (estimate), ps rms 10 kHz-40 MHz | <= 2.5 | 0.668 | 0.659 | 0.843 | model (the noise budget: ISF and .noise, doc/noise_budget.md) |
| reference_spur, dBc | <= -40 | -77.4 | -81.3 | -74.7 | extracted (detector and filter bench at the lock point, the oscillator gain there) |
| fractional_spur, dBc | <= -45 | -68.9 | -70.6 | -67.7 | model |
| supply_ripple, ps pp | <= 5 | 9.66 | 11.25 | 8.16 | model (unmet) |
| lock, degree | <= 5 | 0.890 | 0.180 | 4.47 | extracted |
| lock_typical, degree | <= 5 | 0.890 | - | - | extracted |
| lock_count, periods | 0 | 0 | 0 | 0 | extracted |
| model_match, % | <= 20 | 40.2 | 16.4 | 93.1 | extracted, whole loop against the model; unmet |
| power, mW | <= 32 | 8.73 | - | - | extracted |
| linearity (pfd.lin_err_pct), % | <= 1 | 0.079 | 0.345 | 0.090 | extracted (the drawn detector alone) |
| pfd.area_um2, um2 | | 615.1 | - | - | layout (31.16 x 19.74 um) |
| pfd DRC errors, LVS | 0, match | 0, match | - | - | layout (signoff's drc, the kit's KLayout deck; its lvs, Magic and Netgen) |
| logic_bench, failures | 0 | 0 | - | - | RTL |
| logic_reset, unknown outputs | 0 | 0 | - | - | RTL |
| logic_setup, logic_hold, logic_drc, logic_lvs | >= 0 ns, >= 0 ns, 0, 0 | not measured | - | - | routed logic (bench flow): routed in 32.3 min; the slow corner's STA reads -4.50 ns of setup slack and its check_setup report is not clean, so the bench prints no figure; unmet |
| mod_handoff, wrong moduli | 0 | 0 | 0 | 0 | schematic (divider path) |
| mash_spur, dBc | <= -60 | -68.4 | - | - | RTL |
| vwin_threshold_mismatch, % (worst of 30 samples) | <= 1.0 | 0.775 | - | - | schematic, 30 fixed-seed mismatch samples at tt |
| stretch: jitter_stretch (estimate), ps rms | <= 1.5 | 0.668 | 0.659 | 0.843 | model |
| stretch: relock_stretch, us | <= 2.0 | 1.91 | 2.37 | 1.78 | model; missed at ss |
| stretch: power_stretch, mW | <= 12 | 8.73 | - | - | extracted |
| stretch: reference_spur_stretch, dBc | <= -60 | -77.4 | -81.3 | -74.7 | extracted, as reference_spur |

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
