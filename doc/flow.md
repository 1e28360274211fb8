# The control logic's flow (flow/)

`python3 flow/run.py` (`make flow`, and signoff's command bench `flow`) takes deslo_ctrl from
its SystemVerilog to a routed, filled block on the kit's standard cells, times it, and runs the
kit's own DRC and LVS on it. It prints the four figures of the locked rows logic_setup,
logic_hold, logic_drc and logic_lvs (`setup_slack_ns`, `hold_slack_ns`, `drc_violations`,
`lvs_errors`; signoff reads them as flow.*), the block's area and cells for the datasheet, and
note lines. Each figure is printed once its step has run; a step that fails, a report that is
missing or a line that does not parse stops the run with exit 1, and no later figure is printed.
It works in $SIGNOFF_DIR when signoff runs it, else in build/flow/ (never committed); every run
empties its own folders there first. Two threads throughout.

| file | what |
|---|---|
| flow/run.py | the steps below, the parsers of their reports, the printed figures |
| flow/config.mk | the design's ORFS configuration (read by $FLOW_HOME/Makefile) |
| flow/constraint.sdc | clocks, derate, crossings, port budgets, with the reasons beside them |
| flow/post_cts.tcl | after the clock tree: the SDC again with the tree built, then timing repair |
| flow/pre_route.tcl | filler cells placed before detailed routing |
| flow/make_tracks.tcl, flow/fastroute.tcl | routing tracks on the cells' grid; global-routing layers and capacity |
| flow/sta.tcl | one corner's timing of the routed block, in a session of its own; area and cells |
| flow/cdl.tcl | the routed block's netlist for LVS, with the kit's CDL of the cells |
| tests/test_flow.py | known-answer cases of every parser (tests/cases/flow_*) |

## Steps

1. **OpenROAD-flow-scripts** in $FLOW_HOME, platform ihp-sg13g2 as installed (the kit's cells,
   the platform's Liberty, LEF and power grid), `make ... finish` with NUM_CORES = 2:
   - synthesis in Yosys with its built-in read_slang (SYNTH_HDL_FRONTEND = slang), every file
     under rtl/, top deslo_ctrl; ABC's area script against the slow corner's Liberty;
   - floorplan: a square core at 55 % utilisation, the platform's power rings and grid,
     tracks on the cells' grid (0.48 um across, 0.42 um up, Metal1-Metal5);
   - placement (density 0.68), clock tree (CTS_CLUSTER_SIZE 8 for Liberty's fanout limit of 8,
     CTS_BUF_DISTANCE 100 um), then flow/post_cts.tcl: the SDC again with the tree built (the
     port budgets count from the registers' mean clock arrival), repair_timing at both corners
     (CORNERS = slow fast: SLOW_LIB_FILES 1.08 V 125 C, FAST_LIB_FILES 1.32 V -40 C) with 0.1 ns
     of setup and hold margin, detailed placement;
   - global routing on Metal2-Metal5 (capacity less 0.3) with repair at both corners; filler
     cells (sg13g2_fill_1/2, no decaps) before detailed routing; detailed routing; the
     platform's metal density fill; the final GDS (KLayout).
2. **Timing** of the routed block, one corner a session with that corner's Liberty alone
   (several corners in one session mix their latencies): the wires extracted by OpenRCX with
   the kit's rules for the corner (max at slow, min at fast), flow/constraint.sdc read with
   the tree built, then OpenSTA's report_checks. setup_slack_ns is the least max-path slack at
   the slow corner (setup, recovery, the crossings' max delays, the ports), hold_slack_ns the
   least min-path slack at the fast corner (hold, removal, the ports). check_setup and the
   Liberty's slew, capacitance and fanout limits must be clean, or no slack is printed.
3. **DRC**: the kit's KLayout deck (run_drc.py, its default rule set, --mp=2 --density_thr=2)
   on the routed GDS; drc_violations counts the items of its report database, and a note
   names them by rule and says how many are the deck's global density checks.
4. **LVS**: the kit's KLayout deck (run_lvs.py --run_mode=deep) on the routed GDS against the
   netlist that OpenROAD writes from the routed database (write_cdl, fillers left out) followed
   by the kit's CDL of the standard cells; lvs_errors counts the circuits, nets, pins, devices
   and subcircuits of its cross-reference that are mismatched, unpaired or skipped, and the
   devices matched with other parameters; the deck's own verdict must agree with the count.
   The flow's own `make lvs` is not used (it fails as installed).

## Constraints (flow/constraint.sdc)

- clk_ref: 6.667 ns. div: its own clock, 4.2 ns with a 0.5 ns high pulse (design review R8),
  clocking the Gray-code edge count.
- Uncertainty 0.2 ns setup, 0.05 ns hold; 5 % derate early and late on every cell and net.
- clk_ref and div are asynchronous: no hold check between them; div -> clk_ref (the Gray count
  into the synchroniser's first rank) and clk_ref -> div (the synchronised reset into the count)
  bounded at 2.1 ns, half a div period, from the launching flop's clock pin.
- Register bus in: 2.5 ns max, 0.1 ns min after clk_ref (the chip's logic on clk_ref).
  S[2:0], LO, HI: 2.0 ns max (lshift's delay; vwin's decision), no hold check (two-flop
  synchronisers). rst_n: 2.0 ns bound, no hold check (released through rsync).
- C[2:0] out: 1.5 ns max, -0.1 ns min (mod_reg's rank 1 takes it on the next REF edge).
  reg_rdata: 2.5 / -0.1 ns. B, SEARCH, GATE, EN_LDO, EN_BIAS, LOCK: 3.0 / 0 ns (levels).
- Inputs driven by sg13g2_buf_2, outputs loaded with 20 fF.

## Last full run

(filled in below from the run named there)
