foreach name {FLOW_CORNER FLOW_REPORT} {
  if {![info exists ::env($name)]} { error "$name is not set" }
}
set corner $::env(FLOW_CORNER)

# Each corner is timed in a session of its own, with only its Liberty loaded, as sign-off does.
foreach liberty $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $liberty
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# REPORT
set report $::env(FLOW_REPORT)
check_setup -verbose > $report
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3 >> $report
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
