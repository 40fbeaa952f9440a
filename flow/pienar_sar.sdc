set clk_period 30517.578

create_clock -name clk -period $clk_period [get_ports clk]

# The SAR works on both edges and the high fraction of CLK may lie anywhere from
# 0.4 to 0.6, so each half-cycle path may get 0.4 of a period instead of 0.5.
set_clock_uncertainty -setup [expr {0.1 * $clk_period}] [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# DECISIONS
# ONE and ZERO are one clock, since exactly one of them rises at a decision.
# They clock the search register and step, and their fall clocks the held
# code. Each rises at least decide_min after the CLK edge that fired the
# comparator and falls only once FIRE has fallen and the StrongARM has
# precharged, at least decision_high later. The held code is loaded on that
# fall from state that the rise has just set, so decision_high is the budget
# of that path. The waveform puts the decision after the falling edge, the
# only case in which a decision raises done and reaches the clock gate, so the
# gate's check holds done to the low phase. Every other path of a decision
# after a rising edge mirrors one after a falling edge, with flops of the
# other polarity.
# decision_high is the time from FIRE leaving the SAR to ONE or ZERO falling,
# through the two delay cells on FIRE, the StrongARM's precharge and the AND
# cells, from a transistor deck of those parts at each Liberty corner's
# process, supply and temperature (2.60 ns at slow, 1.07 ns at fast). The
# SAR's own path from the decision to FIRE adds to it and is left out. The
# flow's own steps, which see no single corner, take the shortest.
set decide_min 1.0
array set high_by_corner {slow 2.5 fast 1.0 typ 1.0}
set decision_high 1.0
if {[info exists ::env(CORNER)]} {
  set decision_high $high_by_corner($::env(CORNER))
}
set decision_rise [expr {0.5 * $clk_period + $decide_min}]
create_clock -name decision -period $clk_period \
  -waveform [list $decision_rise [expr {$decision_rise + $decision_high}]] [get_ports {one zero}]
set_clock_uncertainty -hold 0.1 [get_clocks decision]

# PORTS
set inputs [list [get_ports ready] [get_ports por_n] [get_ports recal]]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports clk]
set_driving_cell -lib_cell sg13g2_and2_1 -pin X [get_ports {one zero}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# ready and por_n are asynchronous to CLK. Their release is bounded for
# recovery but has no removal check. Only the armed and resume flops see ready
# near an edge, and a miss simply moves the capture one edge later or makes a
# held-code wake search. por_n is released while the held code's flops hold
# their reset value at their inputs.
set_false_path -hold -from [get_ports ready]
set_false_path -hold -from [get_ports por_n]

# DERATES
set_timing_derate -late 1.05
set_timing_derate -early 0.95
