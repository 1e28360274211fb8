# deslo: the project's review table

Each finding of the design review of the plan ("Design review of the plan,
before any circuit", findings R1-R9) and each case of the second review of
the plan, with the test or run that shows it and its result. A result names
the run that made it; "waits" says which part it waits for. Figures are from
the runs named, at tt unless said; nothing here was run at ss or ff unless
the row says so.

## Design review of the plan, R1-R9

| finding | what shows it | result |
|---|---|---|
| R1 band chosen more coarsely than the lock window | rows lock_point_low and lock_point_high (model, logic co-simulated, cold start and relock, three words); a planted patch that ends the search one-sided | waits for bandsearch, bandtable, seq and the fitted model (issue "Logic, model and corners"); on the pending list. The oscillator half is shown now: window_cover_pct (RESULT_COVER) |
| R2 bandwidth and Kvco window | rows bandwidth_min, bandwidth_max, peaking at every corner and word; Kvco printed at every lock point | waits for the fitted model's bandwidth runs; on the pending list. Kvco at the lock point and at 25/50/75 % is printed now (RESULT_KVCO) |
| R3 lock flag as a frequency comparator | row lock_flag; a logic-bench case where the divider slips one count a window; a planted patch widening the tolerance | waits for lockdet and its bench; on the pending list |
| R4 modulus hand-off race | bench handoff (benches/modreg.sp through `benches/deslo.py bench modreg`): the modulator running (RTL through d_cosim), the divider edge forced to 7 % and 93 % of T, wrong moduli counted; project row mod_handoff; planted fault tests/faults/r4_rank2_raw_edge.patch (rank 2 clocked from the raw MMD edge) | RESULT_R4 |
| R5 oscillator fit omits the tank's loads | the oscillator bench is the loaded tank (blocks/tank.spice: vco + coil + cml_div2 + outbuf + spine + wire loads), the same subcircuit the whole loop uses; the loop bench prints the fit error at the lock point against a run of the loaded tank there; row lock | RESULT_R5 |
| R6 model against transistors compared the model with itself | row model_match: the 30 degree step on the all-transistor deck for at least 1 us against the model; a planted patch scaling the fitted Kvco by 1.3 | waits for the fitted model and the long transistor step (issue "Logic, model and corners"); on the pending list |
| R7 regulator and bias noise had no budget | the ldo bench's printed output noise density, 10 kHz-2 MHz, with the bias's VREF noise in it | RESULT_R7 |
| R8 divider signal faster and narrower than budgeted | the lshift bench: a 0.5 ns pulse at 4.2 ns spacing | RESULT_R8. The logic bench's /16 case and the flow's divider-domain timing wait for deslo_ctrl and its flow |
| R9 budget corrections (ripple 2 mV, spine edges 90 ps) | the outbuf bench at the spine's far end; stretch row reference_spur | RESULT_R9 |

## Second review of the plan (cases found by reading the plan)

Each case was read against the plan; where it held, it is entered here in
our own words, with the shortest run that shows it or the rule that the part
not yet built must follow.

| case | held? | what shows it | status |
|---|---|---|---|
| 1. Temperature drift after lock: the lock point can sit 8 MHz (0.22 %) from the 25 % threshold after a cold start at -40 C, and nothing re-bands when vwin reads outside; a later word uses the cold table | held for the plan: the sequencer's plan acts on LO/HI only before LOCK | rule for seq and lockdet (not built yet): when LO or HI reads outside for a whole window after lock, step one band and relock, and refresh that band's table entry; after a word write, check the window about 1 us after the band is set, so one step still fits 4 us; test both across a temperature ramp in the model | not built yet; on the pending list |
| 2. Round words repeat: at 0.75 the third accumulator repeats every 8 cycles, a spur near 18.75 MHz of about -51 dBc | held: shown on the RTL with the fix removed (planted patch tests/faults/mash_no_dither.patch): RESULT_MASH_FAULT | fixed in rtl/mash111.sv: the first accumulator is loaded with one LSB at reset and at every word write; bench mash (model/mash_spectrum.py, the RTL at 0.5, 0.625, 0.75, 0.368, 0.58, 0.789): RESULT_MASH; project row mash_spur with the planted fault |
| 3. The band count ignores the divider's starting state (no reset in the cells; GATE stops them anywhere), up to 7 counts (0.95 %, a band step) in a 64-cycle window; rank 2 may hold an unknown modulus in the first window | held for the plan: the count 8 x edges + s assumes the MMD starts at 0 | rule for bandsearch and seq (not built yet): during preset run CK through the MMD with C = 0 so rank 2 loads; read S before each window opens and subtract it from the count; test with the cells started in each of their 8 states | not built yet; on the pending list |
