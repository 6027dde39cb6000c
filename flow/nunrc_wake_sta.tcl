# ------------------------------------------------------------------------------
# nunrc_wake_sta.tcl  Final timing of the wake sequencer at one corner
# ------------------------------------------------------------------------------
set corner $::env(NUNRC_CORNER)

# design
foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $lib
}
read_db   $::env(RESULTS_DIR)/6_final.odb
read_sdc  $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# constraints
with_output_to_variable setup_issues { check_setup -verbose }
if { $setup_issues ne "" } {
    puts $setup_issues
    error "check_setup is not clean at the $corner corner"
}

# clock gate
set gates [get_cells -filter "ref_name == sky130_fd_sc_hd__dlclkp_1" *]
if { [llength $gates] != 1 } {
    error "expected one sky130_fd_sc_hd__dlclkp_1, found [llength $gates]"
}
set gate_pin [get_pins [get_full_name [lindex $gates 0]]/GATE]
foreach property {slack_max slack_min} {
    set slack [get_property $gate_pin $property]
    if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
        error "the clock gate enable has no $property check at the $corner corner"
    }
}
report_checks -to $gate_pin -path_delay min_max -format end

# worst paths
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
