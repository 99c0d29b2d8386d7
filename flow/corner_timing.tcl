# ------------------------------------------------------------------------------
# corner_timing.tcl  worst slack of the routed port at one corner
# ------------------------------------------------------------------------------
foreach name {TPORT_LIB TPORT_ODB TPORT_SDC TPORT_RCX TPORT_REPORT} {
    if {![info exists ::env($name)]} {
        puts stderr "corner_timing.tcl: $name is not set"
        exit 1
    }
}

read_liberty $::env(TPORT_LIB)
read_db $::env(TPORT_ODB)

# ---- parasitics from the routed wires
# The platform's extraction rules hold one nominal corner for both Liberty views.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TPORT_RCX)

# ---- constraints, clocks propagated
set ::clock_tree_built 1
read_sdc $::env(TPORT_SDC)
set_propagated_clock [all_clocks]

# ---- 5% derate
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ---- paths
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 4

# check_setup returns 1 only when no clock, endpoint or loop is left unconstrained
set clean [check_setup -verbose]

set setup [worst_slack -max]
set hold  [worst_slack -min]
set report [open $::env(TPORT_REPORT) w]
puts $report "constraints_clean = $clean"
puts $report [format "setup_slack_ns = %.4f" $setup]
puts $report [format "hold_slack_ns = %.4f" $hold]
close $report
