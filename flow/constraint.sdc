# deslo_ctrl's constraints. Times in ns, capacitance in pF (the Liberty's units).
# Read by the flow at synthesis, again after the clock tree (flow/post_cts.tcl, with
# ::clock_tree_built set), and by flow/sta.tcl on the routed block, one corner at a time.

# at_mean_arrival: port budgets count from the registers' mean clock arrival ('-clock'
# alone before the tree, '-clock ... -reference_pin' after it)
source /opt/signoff/sdc.tcl

# ---- Clocks
# the reference, 150 MHz
create_clock -name clk_ref -period 6.667 [get_ports clk_ref]
# the divider's output through lshift clocks its own registers (the Gray-code edge count):
# 4.2 ns is its shortest period (/16 of 3.8 GHz in the band search) and 0.5 ns the
# narrowest high pulse lshift passes at ss (design review R8)
create_clock -name div -period 4.2 -waveform {0 0.5} [get_ports div]
# REF's jitter and the spread of its buffer ahead of the logic
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5 % on every cell and net delay, early and late, data and clock
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# ---- Drivers and loads
# every input, clocks too, from a drive-2 buffer: lshift's and vwin's output inverters and
# the chip's logic are no stronger
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
# every output into 20 fF: the wire to the analog block and its input, as the block benches load it
set_load 0.020 [all_outputs]

# ---- Crossings between clk_ref and div, both ways
# Asynchronous domains: neither clock's edges keep a phase to the other's, so no hold check
# holds between them (removal included).
set_false_path -hold -from [get_clocks div] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks div]
# div -> clk_ref: the only paths are dgray into the first synchroniser rank g1. The count is a
# registered Gray code, one bit moving an edge; a sample reads the old or the new count only if
# every bit's path, from its flop's clock pin, is shorter than the 4.2 ns between two moves.
# Half of it (2.1 ns) leaves the other half for the div tree's skew between the Gray flops.
set_max_delay 2.1 -ignore_clock_latency -from [get_clocks div] -to [get_clocks clk_ref]
# clk_ref -> div: the only path is the synchronised reset rst_i into the count's flops. Its
# release is asynchronous to div by design (a release at a div edge upsets one count, which the
# next edge rewrites); bounded as above, so every flop of the count leaves reset within half a
# div period of the others.
set_max_delay 2.1 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks div]

# ---- Inputs
set outside [at_mean_arrival clk_ref]
# register bus: driven by the chip's logic on clk_ref; its flop and wiring take up to 2.5 ns of
# the period, and its fastest flop's clock-to-output is no less than 0.1 ns
set reg_bus [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay {*}$outside -max 2.5 $reg_bus
set_input_delay {*}$outside -min 0.1 $reg_bus
# S[2:0] (the MMD's ripple count, through lshift) and LO, HI (vwin's comparators, decided on
# each REF edge) enter two-flop synchronisers: S is read only while CK is stopped, and a
# comparator near its threshold decides late, so neither keeps a phase to clk_ref. The input
# delay is what the analog side takes (lshift's delay and vwin's 1 ns decision at 3 mV with
# its latch, within 2.0 ns); the setup check against the next edge bounds the wire. A
# synchroniser takes a sample on either side of the edge: no hold check.
set analog_in [get_ports {s[*] lo hi}]
set_input_delay {*}$outside -max 2.0 $analog_in
set_input_delay {*}$outside -min 0.0 $analog_in
set_false_path -hold -from $analog_in
# rst_n: asserted at once, released through rsync on clk_ref (deslo_ctrl.sv), so its edge keeps
# no phase to clk_ref and has no hold check; bounded at 2.0 ns from the port so the reset
# reaches both rsync flops within a third of a period
set_max_delay 2.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ---- Outputs
# C[2:0]: taken by mod_reg's rank 1 (TSPC, at VREG) on the next REF edge: its setup at ss and
# REF's skew between the two blocks within 1.5 ns; its hold and that skew within 0.1 ns
set_output_delay {*}$outside -max 1.5 [get_ports {c[*]}]
set_output_delay {*}$outside -min -0.1 [get_ports {c[*]}]
# reg_rdata: read by the chip's logic on the next clk_ref edge; its wiring and setup within
# 2.5 ns, its hold within 0.1 ns
set_output_delay {*}$outside -max 2.5 [get_ports {reg_rdata[*]}]
set_output_delay {*}$outside -min -0.1 [get_ports {reg_rdata[*]}]
# B[3:0], SEARCH, GATE, EN_LDO, EN_BIAS, LOCK: levels into the analog blocks (the band bank,
# the detector, ckgate, the regulator and bias) and the chip, which act on them within the REF
# cycle they change in: the wire across the chip within 3.0 ns; no block samples them on REF
# (GATE is taken on CK inside ckgate), so nothing is held after the edge
set levels [get_ports {b[*] search gate en_ldo en_bias lock}]
set_output_delay {*}$outside -max 3.0 $levels
set_output_delay {*}$outside -min 0.0 $levels
