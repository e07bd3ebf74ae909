# Final timing at one corner, with that corner's Liberty and RC rules alone
foreach name {RESULTS CORNER_LIB RC_RULES SPEF SDC REPORT} {
  if {![info exists ::env(TIMING_$name)]} { error "TIMING_$name is not set" }
}

read_db $::env(TIMING_RESULTS)/6_final.odb
read_liberty $::env(TIMING_CORNER_LIB)

# Parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RC_RULES)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

set ::clock_tree_built 1
source $::env(TIMING_SDC)

# Reports
set report $::env(TIMING_REPORT)
check_setup -verbose > $report.check
report_checks -path_delay max -group_path_count 5 -fields {slew cap input} -digits 3 > $report.setup
report_checks -path_delay min -group_path_count 5 -fields {slew cap input} -digits 3 > $report.hold
report_check_types -max_slew -max_capacitance -max_fanout -violators > $report.electrical

# Every endpoint must be constrained and every port must have its delay.
if {[file size $report.check] > 0} {
  error "check_setup is not clean, see $report.check"
}

set setup [worst_slack -max]
set hold [worst_slack -min]
foreach slack [list $setup $hold] {
  if {![string is double -strict $slack] || abs($slack) > 1e6} { error "no constrained path found" }
}
puts "setup_slack_ns = [format %.3f $setup]"
puts "hold_slack_ns = [format %.3f $hold]"
