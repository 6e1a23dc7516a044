# sar_ctrl constraints

current_design sar_ctrl

# Clock
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_input_transition 0.1 [get_ports clk]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 [get_ports {rst_n enable test_load test_code[*] pd}]
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports cmp_out]
set_load 0.01 [all_outputs]

# Control inputs
# enable, rst_n and pd are asynchronous and reach the clocked logic only through the two-flop
# synchronisers, so they keep a setup bound but no hold check.
set_input_delay -clock clk -max 4.0 [get_ports {rst_n enable test_load test_code[*] pd}]
set_input_delay -clock clk -min 0.0 [get_ports {rst_n enable test_load test_code[*] pd}]
set_false_path -hold -from [get_ports {rst_n enable pd}]

# Comparator decision
# The latch decides while clk is low, and cmp_out is low in precharge. A high decision of 3 mV
# was valid within 1.34 ns of clk falling (cmp_hold bench, extracted, every corner), so it is
# taken as valid 12 ns after clk rises. A high decision is held at least 2.43 ns after the next
# rising edge (cmp_hold, extracted, worst corner), which bounds the hold side.
set_input_delay -clock clk -max 12.0 [get_ports cmp_out]
set_input_delay -clock clk -min 2.43 [get_ports cmp_out]

# Outputs to the DAC and the comparator
# The code must reach the DAC within 2 ns of clk rising, so the sense path keeps the rest of
# the half period to settle before the comparator decides.
set clocked_outputs [get_ports {code[*] code_n[*] round_en cmp_en done}]
set_output_delay -clock clk -max [expr {$clk_period - 2.0}] $clocked_outputs
set_output_delay -clock clk -min 0.0 $clocked_outputs

# Power-down outputs
# pd reaches pd_analog, pd_analog_n and the gate on cmp_en without a clock. The zero output
# delay only makes pd_analog and pd_analog_n endpoints, and the max delay holds the feedthrough
# to 2 ns after pd's 4 ns input delay. pd's gate on cmp_en is left out of the clocked check,
# because it only turns the comparator off and the analog takes up to 100 ns to wake.
set_output_delay -clock clk 0.0 [get_ports {pd_analog pd_analog_n}]
set_max_delay 6.0 -from [get_ports pd] -to [get_ports {pd_analog pd_analog_n}]
set_false_path -from [get_ports pd] -to [get_ports cmp_en]
