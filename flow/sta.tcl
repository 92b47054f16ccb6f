# one corner per session, so that no latency of the other corner leaks in
set results $::env(RESULTS_DIR)
read_db $results/6_final.odb
foreach lib $::env(STA_LIB_FILES) {
  read_liberty $lib
}
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $::env(LUNBOOST_SDC)

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_checks -unconstrained -digits 4
report_power -digits 4

# typical delays for the gate-level simulation that records the activity
if {[info exists ::env(SDF_FILE)] && $::env(SDF_FILE) ne ""} {
  write_sdf -include_typ -digits 4 $::env(SDF_FILE)
}
exit
