# =============================================================================
# timing.tcl  routed lane_logic timed at one Liberty corner
# =============================================================================

foreach name {FLOW_ODB FLOW_SPEF FLOW_LIBERTY FLOW_SDC FLOW_APPLIED_SDC FLOW_PATHS} {
    if {![info exists ::env($name)]} {
        puts stderr "timing.tcl: $name is not set"
        exit 1
    }
}

# design, one corner
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [get_clocks {clk125 clk250}]
read_spef $::env(FLOW_SPEF)

# constraints as the timer holds them
write_sdc -no_timestamp $::env(FLOW_APPLIED_SDC)

# worst paths for the reader
report_checks -path_delay max -group_path_count 5 -digits 4 > $::env(FLOW_PATHS)
report_checks -path_delay min -group_path_count 5 -digits 4 >> $::env(FLOW_PATHS)

# figures
puts "setup:"
report_worst_slack -max -digits 4
puts "hold:"
report_worst_slack -min -digits 4
# gearbox lines against the virtual ck250m, the crossing into the branches
foreach {kind delay} {setup max hold min} {
    set ends [find_timing_paths -to [get_ports {lines[*]}] -path_delay $delay -group_path_count 1]
    if {[llength $ends] != 1} {
        puts stderr "timing.tcl: no $kind path to the lines"
        exit 1
    }
    puts "lines_${kind}_slack = [sta::format_time [[lindex $ends 0] slack] 4]"
}

puts "unconstrained:"
check_setup -verbose -unconstrained_endpoints

# cells and core
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getType] ne "CORE_SPACER"} {
        incr cells
    }
}
set core [ord::get_db_core]
set microns [[ord::get_db_block] getDbUnitsPerMicron]
puts "cells = $cells"
puts [format "core_area_um2 = %.1f" \
    [expr {double([$core dx]) * [$core dy] / $microns / $microns}]]
