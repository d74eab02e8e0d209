# Paths to every output port, for the clock-to-pin delays
source [file join [file dirname [info script]] sta_load.tcl]
report_checks -to [all_outputs] -path_delay max -group_path_count 200 -endpoint_path_count 20 \
    -format json > $::env(SAR_JSON)
