# Worst slack of the routed SAR controller, 5% derate
source [file join [file dirname [info script]] sta_load.tcl]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_units

# list what is left unconstrained
check_setup -verbose

# report the worst paths, then the figure
set check $::env(SAR_CHECK)
report_checks -path_delay $check -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -$check -digits 4
