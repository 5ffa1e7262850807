read_db $::env(FLOW_RESULTS)/6_final.odb
foreach library $::env(STA_LIBRARIES) {
    read_liberty $library
}
read_sdc $::env(SDC_FILE)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# an unconstrained endpoint has no slack to report, so stop on one
if {![check_setup -verbose]} {
    error "check_setup found unclocked or unconstrained logic"
}

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
