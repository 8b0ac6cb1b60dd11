current_design sequencer

set clk_period 4.1667

create_clock -name clk -period $clk_period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports {decision_a decision_b}]
# Every output is loaded like strobe, whose next stage is an sg13g2_inv_4 (11 fF), plus its wire.
set_load 0.015 [all_outputs]

# The comparator's decision reaches its pin 0.4 ns before the rising edge that captures it.
# It holds until the next strobe, which rises on a falling edge, so it cannot change within half a cycle of that edge.
set decisions [get_ports {decision_a decision_b}]
set_input_delay -clock clk -max [expr {$clk_period - 0.4}] $decisions
set_input_delay -clock clk -min [expr {$clk_period / 2}] $decisions

# The offset codes are set before a conversion starts and held, so they are given the whole cycle.
set_input_delay -clock clk 0 [get_ports {offset_a[*] offset_b[*]}]

# reset_n is released within 1 ns after a falling edge, as the benches do, and its recovery and removal are timed.
# A release that reached the two channels on different rising edges would break the 12-count distance between them.
set_input_delay -clock clk -clock_fall -max 1.0 [get_ports reset_n]
set_input_delay -clock clk -clock_fall -min 0 [get_ports reset_n]

# Each output must change within 0.5 ns of the clk edge that launches it, clock tree included.
# sel and strobe are launched by the falling edge, so they are checked against the next falling edge.
set rising_outputs [get_ports {win_* up_* dn_* c0p_* c0n_* data* valid channel}]
set falling_outputs [get_ports {sel_a sel_b strobe_a strobe_b}]
set_output_delay -clock clk -max [expr {$clk_period - 0.5}] $rising_outputs
set_output_delay -clock clk -min 0 $rising_outputs
set_output_delay -clock clk -clock_fall -max [expr {$clk_period - 0.5}] $falling_outputs
set_output_delay -clock clk -clock_fall -min 0 $falling_outputs
