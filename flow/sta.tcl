# Timing of the routed deslo_ctrl at one corner, in a session of its own with that corner's
# Liberty alone loaded; run by flow/run.py as
#   openroad -no_init -threads 2 -exit flow/sta.tcl
# with DESLO_ODB (the routed block), DESLO_LIB (the corner's Liberty), DESLO_RCX (the kit's
# extraction rules for the corner: max at slow, min at fast), DESLO_SDC and DESLO_OUT (a folder).
# Writes setup.rpt, hold.rpt, checks.rpt, pulse.rpt, area.txt and spef.spef into DESLO_OUT.

foreach name {DESLO_ODB DESLO_LIB DESLO_RCX DESLO_SDC DESLO_OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "sta.tcl: $name is not set" }
}
set out $::env(DESLO_OUT)
file mkdir $out

read_liberty $::env(DESLO_LIB)
read_db $::env(DESLO_ODB)

# parasitics of the routed wires, from the kit's rules for this corner
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(DESLO_RCX)
write_spef $out/spef.spef
read_spef $out/spef.spef

# constraints as the flow read them after the tree; the loads are timed right only once the
# parasitics are read again after them
set ::clock_tree_built 1
source $::env(DESLO_SDC)
read_spef $out/spef.spef

# every endpoint's worst path, setup side and hold side (recovery and removal included)
report_checks -path_delay max -group_path_count 20 -endpoint_path_count 1 \
    -format full_clock_expanded -digits 4 > $out/setup.rpt
report_checks -path_delay min -group_path_count 20 -endpoint_path_count 1 \
    -format full_clock_expanded -digits 4 > $out/hold.rpt
# unclocked or unconstrained endpoints, loops, slew, capacitance and fanout limits
check_setup -verbose > $out/checks.rpt
report_check_types -violators -max_slew -max_capacitance -max_fanout >> $out/checks.rpt
report_check_types -min_pulse_width -digits 4 > $out/pulse.rpt

# area and cells: logic cells, leaving out fillers and other physical-only cells
set block [ord::get_db_block]
set core [$block getCoreArea]
set die [$block getDieArea]
set dbu [$block getDbUnitsPerMicron]
set cells 0
set flops 0
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE"} continue
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight] / double($dbu * $dbu)}]
    if {[regexp {^sg13g2_(df|sdf|dl)} [$master getName]]} { incr flops }
}
set fh [open $out/area.txt w]
puts $fh "core_area_um2 = [format %.1f [expr {[$core dx] * [$core dy] / double($dbu * $dbu)}]]"
puts $fh "die_area_um2 = [format %.1f [expr {[$die dx] * [$die dy] / double($dbu * $dbu)}]]"
puts $fh "cell_area_um2 = [format %.1f $area]"
puts $fh "cell_count = $cells"
puts $fh "register_count = $flops"
close $fh
puts "sta.tcl: done"
