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
| R1 band chosen more coarsely than the lock window | rows lock_point_low and lock_point_high (model, logic co-simulated, cold start and relock, three words); a planted patch that ends the search one-sided | waits for bandsearch, bandtable, seq and the fitted model (issue "Logic, model and corners"); on the pending list. The oscillator half is shown now: window_cover_pct (100 % at tt, make model; the logic half is not built) |
| R2 bandwidth and Kvco window | rows bandwidth_min, bandwidth_max, peaking at every corner and word; Kvco printed at every lock point | waits for the fitted model's bandwidth runs; on the pending list. Kvco at the lock point and at 25/50/75 % is printed now (at tt: 102.3 MHz/V at the lock point of FCW 0.58 (band 7, 35.7 % of VREG), make loop; 97.6/115.8/99.0 MHz/V at 25/50/75 % in band 8 and 76.8-134.6 MHz/V over all bands, make model: the spread misses the architecture's 85-120 MHz/V and is on the pending list) |
| R3 lock flag as a frequency comparator | row lock_flag; a logic-bench case where the divider slips one count a window; a planted patch widening the tolerance | waits for lockdet and its bench; on the pending list |
| R4 modulus hand-off race | bench handoff (benches/modreg.sp through `benches/deslo.py bench modreg`): the modulator running (RTL through d_cosim), the divider edge forced to 7 % and 93 % of T, wrong moduli counted; project row mod_handoff; planted fault tests/faults/r4_rank2_raw_edge.patch (rank 2 clocked from the raw MMD edge) | shown at tt: 0 wrong moduli with the edge placed at 7.06 % and 93.01 % of T (signoff's bench handoff in make test); with the planted patch the same bench counts 1 wrong modulus at each corner and row mod_handoff fails (signoff's fault run in make test). At ss and ff the bench first counted 0 with the edge at 8.68 %/94.62 % (ss) and 5.64 %/91.59 % (ff), the delays being tt's; with each corner's own delays it counts 0 with the edge at 7.00 %/93.00 % (ss) and 7.00 %/92.99 % (ff) (`python3 benches/deslo.py bench modreg --corner ss`, and ff) |
| R5 oscillator fit omits the tank's loads | the oscillator bench is the loaded tank (blocks/tank.spice: vco + coil + cml_div2 + outbuf + spine + wire loads), the same subcircuit the whole loop uses; the loop bench prints the fit error at the lock point against a run of the loaded tank there; row lock | shown at tt: the cubic fit of the loaded tank is within -0.027 % of the loaded tank run at the lock point (-0.0017 % after the correction the loop bench applies), make loop; the lock drift over ten cycles on transistors is 0.80 deg against 5 deg (row lock_tt, signoff's bench loop at tt in make test) |
| R6 model against transistors compared the model with itself | row model_match: the 30 degree step on the all-transistor deck for at least 1 us against the model; a planted patch scaling the fitted Kvco by 1.3 | waits for the fitted model and the long transistor step (issue "Logic, model and corners"); on the pending list |
| R7 regulator and bias noise had no budget | the ldo bench's printed output noise density, 10 kHz-2 MHz, with the bias's VREF noise in it | shown at tt, and a miss: 171.5 nV/rtHz at 10 kHz, 59.1 at 100 kHz, 33.3 at 1 MHz, 31.4 at 2 MHz (make model) against the architecture's 35 nV/rtHz over 10 kHz-2 MHz; the low-frequency part is the bias's VREF filter and the error amplifier's flicker noise; on the pending list (budget.ldo_noise) |
| R8 divider signal faster and narrower than budgeted | the lshift bench: a 0.5 ns pulse at 4.2 ns spacing | shown at tt: 12 pulses in, 12 out, 0 missed, output 611 ps wide (make model). The logic bench's /16 case and the flow's divider-domain timing wait for deslo_ctrl and its flow |
| R9 budget corrections (ripple 2 mV, spine edges 90 ps) | the outbuf bench at the spine's far end; stretch row reference_spur | shown at tt: duty 49.0 %, rise 89.6 ps, fall 90.2 ps at 3.41 GHz at the spine's far end (make model): the fall misses 90 ps by 0.2 ps and is on the pending list (budget.outbuf_edge); lpf ripple at VCTRL 1.66 mV against 2 mV (make model, with a 100 fF varactor stand-in). The stretch row reference_spur waits for the fitted model |

## Second review of the plan (cases found by reading the plan)

Each case was read against the plan; where it held, it is entered here in
our own words, with the shortest run that shows it or the rule that the part
not yet built must follow.

| case | held? | what shows it | status |
|---|---|---|---|
| 1. Temperature drift after lock: the lock point can sit 8 MHz (0.22 %) from the 25 % threshold after a cold start at -40 C, and nothing re-bands when vwin reads outside; a later word uses the cold table | held for the plan: the sequencer's plan acts on LO/HI only before LOCK | rule for seq and lockdet (not built yet): when LO or HI reads outside for a whole window after lock, step one band and relock, and refresh that band's table entry; after a word write, check the window about 1 us after the band is set, so one step still fits 4 us; test both across a temperature ramp in the model | not built yet; on the pending list |
| 2. Round words repeat: at 0.75 the third accumulator repeats every 8 cycles, a spur near 18.75 MHz of about -51 dBc | held: shown on the RTL with the fix removed (planted patch tests/faults/mash_no_dither.patch): with the patch the worst spur is -48.9 dBc and row mash_spur fails (signoff's fault run in make test) | fixed in rtl/mash111.sv: the first accumulator is loaded with one LSB at reset and at every word write; bench mash (model/mash_spectrum.py, the RTL at 0.5, 0.625, 0.75, 0.368, 0.58, 0.789): worst spur -68.4 dBc against row mash_spur's -60 dBc; project row mash_spur with the planted fault |
| 3. The band count ignores the divider's starting state (no reset in the cells; GATE stops them anywhere), up to 7 counts (0.95 %, a band step) in a 64-cycle window; rank 2 may hold an unknown modulus in the first window | held for the plan: the count 8 x edges + s assumes the MMD starts at 0 | rule for bandsearch and seq (not built yet): during preset run CK through the MMD with C = 0 so rank 2 loads; read S before each window opens and subtract it from the count; test with the cells started in each of their 8 states | not built yet; on the pending list |
