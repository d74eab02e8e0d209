# SAR controller constraints, 200 MHz test clock
current_design sar_controller

# clock from the tester
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.05 [get_clocks clk]

# drives and loads
# STROBE drives 7.2 um2 of thick-oxide gate in the comparator's level shifter,
# and CODE[5] 8 um2 in the DAC's switch, at about 5 fF/um2 with their wires.
# DONE leaves the IP for the tester.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.04 [get_ports {strobe code[*]}]
set_load 0.02 [get_ports done]

# TEST is asynchronous to CLK and enters the two-flop synchroniser only, so it
# is not timed.
set_false_path -from [get_ports test]

# PD is asynchronous to CLK and resets every flop at once. Its release passes a
# two-flop synchroniser before the wake is counted, and until then the flops it
# releases with it keep their reset state or reload the count, so it is not timed.
set_false_path -from [get_ports pd]

# The tester releases RST_N 1 ns after a rising edge of its own clock; the
# recovery and removal checks of the reset flops are timed from there.
set_input_delay 1.0 -clock clk [get_ports rst_n]

# STROBE rises with the falling edge, gated from CLK, and CMP is registered on
# the next rising edge. The half period is split as 0.8 ns for STROBE to reach
# its pin, 1.3 ns for the comparator (1.16 ns at its slow_hot corner) and 0.4 ns
# for CMP to reach its flop. CMP moves no earlier than 0.3 ns after the falling
# edge.
set_output_delay -max 1.7 -clock clk [get_ports strobe]
set_output_delay -min 0.0 -clock clk [get_ports strobe]
set_input_delay -max 2.1 -clock clk -clock_fall [get_ports cmp]
set_input_delay -min 0.3 -clock clk -clock_fall [get_ports cmp]

# CODE drives the test DAC, which settles in about 3 ns before the strobe
# 7.5 ns after the edge; DONE goes to the tester. Both are held to 2.5 ns
# from the rising edge.
set_output_delay -max 2.5 -clock clk [get_ports {code[*] done}]
set_output_delay -min 0.0 -clock clk [get_ports {code[*] done}]
