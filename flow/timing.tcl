# Routed timing at one corner
# The bench runs this once for each corner, so that a generated clock's latency never
# mixes the slow and fast libraries in one session.
set corner $::env(SAWREX_CORNER)
set report $::env(SAWREX_REPORT)

# Liberty and layout
read_liberty $::env(SAWREX_LIBERTY)
read_db $::env(SAWREX_ODB)

# Parasitics
# The kit's extraction rules hold one nominal corner. Wires are scaled by the factor the
# bench passes (up at slow, down at fast) before extraction.
set factor $::env(SAWREX_RC_FACTOR)
define_process_corner -ext_model_index 0 X
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
extract_parasitics -ext_model_file $::env(SAWREX_RCX_RULES)
write_spef $::env(SAWREX_SPEF)
read_spef $::env(SAWREX_SPEF)
report_parasitic_annotation

# Constraints with the tree built
set ::clock_tree_built 1
source $::env(SAWREX_SDC)
set_propagated_clock [all_clocks]

# Reports
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -digits 4 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -digits 4 -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators

set out [open $report w]
puts $out "corner $corner"
puts $out "rc factor $factor"
close $out
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
report_tns -max -digits 4 >> $report
report_tns -min -digits 4 >> $report

# Size, fillers aside
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
  if {![[$instance getMaster] isFiller]} { incr cells }
}
set out [open $report a]
puts $out "cells $cells"
close $out
report_design_area >> $report
puts "timing report written to $report"
