# power at the typical library with the activity of one simulated window
set results $::env(RESULTS_DIR)
read_db $results/6_final.odb
read_liberty $::env(STA_LIB_FILES)
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $::env(LUNBOOST_SDC)

puts "activity from $::env(POWER_VCD), scope $::env(POWER_SCOPE)"
read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)
report_activity_annotation -report_unannotated
report_power -digits 4
exit
