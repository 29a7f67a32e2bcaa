# one corner per session, because a generated clock's latency mixes corners when several are loaded
set corner $::env(REPORT_CORNER)
set figures [open $::env(REPORT_FIGURES) w]
proc figure {name value} {
  puts $::figures "$name = $value"
  puts "figure $name = $value"
}

# design and corner
foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb

proc parasitics {} {
  set spef $::env(RESULTS_DIR)/6_final.spef
  if { [file exists $spef] } {
    read_spef $spef
  } else {
    source $::env(PLATFORM_DIR)/setRC.tcl
    estimate_parasitics -global_routing
  }
}

# the sdc picks its reference register from the timed tree, so parasitics come first
parasitics
set ::clock_tree_built 1
source $::env(SEARCH_SDC)
set_propagated_clock [all_clocks]
set_operating_conditions -analysis_type on_chip_variation
set sta_recovery_removal_checks_enabled 1

# a load that the sdc sets after the parasitics is timed wrongly until they are read again
parasitics

# paths and checks for the log
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_cell_usage

# figures
figure setup_slack_ns [format %.4f [worst_slack -max]]
figure hold_slack_ns [format %.4f [worst_slack -min]]
figure max_slew_violations [sta::max_slew_violation_count]
figure max_capacitance_violations [sta::max_capacitance_violation_count]
figure max_fanout_violations [sta::max_fanout_violation_count]
figure antenna_violations [check_antennas -verbose]
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if { ![regexp {__(fill|decap|tapvpwrvgnd)_} [[$inst getMaster] getName]] } {
    incr cells
  }
}
figure cells $cells

close $figures
