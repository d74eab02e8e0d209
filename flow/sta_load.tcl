# Routed SAR controller at one Liberty corner
read_liberty $::env(SAR_LIBERTY)
read_verilog $::env(SAR_NETLIST)
link_design sar_controller
read_spef $::env(SAR_SPEF)
read_sdc $::env(SAR_SDC)
set_propagated_clock [all_clocks]
