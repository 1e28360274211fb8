# The routed deslo_ctrl's netlist for LVS, from the routed database, with the kit's CDL of
# the standard cells as the masters; run by flow/run.py as
#   openroad -no_init -threads 2 -exit flow/cdl.tcl
# with DESLO_ODB, DESLO_CDL (the kit's sg13g2_stdcell.cdl) and DESLO_NETLIST (the output).
foreach name {DESLO_ODB DESLO_CDL DESLO_NETLIST} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "cdl.tcl: $name is not set" }
}
read_db $::env(DESLO_ODB)
# fillers hold no devices and are left out
write_cdl -masters $::env(DESLO_CDL) $::env(DESLO_NETLIST).top
# the block's subcircuit, then the cells' own
set out [open $::env(DESLO_NETLIST) w]
foreach part [list $::env(DESLO_NETLIST).top $::env(DESLO_CDL)] {
    set fh [open $part r]
    puts $out [read $fh]
    close $fh
}
close $out
puts "cdl.tcl: done"
