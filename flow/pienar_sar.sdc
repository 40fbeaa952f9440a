set clk_period 30517.578

create_clock -name clk -period $clk_period [get_ports clk]

# The SAR works on both edges and the high fraction of CLK may lie anywhere from
# 0.4 to 0.6, so each half-cycle path may get 0.4 of a period instead of 0.5.
set_clock_uncertainty -setup [expr {0.1 * $clk_period}] [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# PORTS
set inputs [list [get_ports ready] [get_ports cmp] [get_ports por_n] [get_ports recal]]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# ready and por_n are asynchronous to CLK. Their release is bounded for
# recovery but has no removal check. Only armed and woken see ready near an
# edge, and each then simply sets one edge later. por_n is released while the
# held code's flops hold their reset value at their inputs.
set_false_path -hold -from [get_ports ready]
set_false_path -hold -from [get_ports por_n]

# DERATES
set_timing_derate -late 1.05
set_timing_derate -early 0.95
