# Routed block timing at one corner

# design, constraints and extracted parasitics
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# check the annotation and the constraints
puts "== annotation"
report_parasitic_annotation
puts "== check_setup"
check_setup -verbose
puts "== end"

# report the worst slack of each kind
puts "== slack"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# list slew, capacitance and fanout violators
puts "== design rules"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "== end"

# report the worst paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
