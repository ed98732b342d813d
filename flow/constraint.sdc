# ssadc8_ctrl constraints, 50 MHz conversion clock
current_design ssadc8_ctrl

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# START comes from logic outside the macro on the same clock
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports start]
set_input_delay -clock clk -min 0.2 [get_ports start]

# CMP follows the falling edge that strobes the latch. At slow the latch decides 0.2 mV in 4.31 ns
# (cmp_latch's row latch_decision, which bounds it at 5 ns), so we allow that bound plus 0.4 ns for
# the CMP buffer and the clock gate's skew between the latch clock and CLKO.
set_input_delay -clock clk -clock_fall -max 5.4 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports cmp]

# RST goes to the ramp's reset switch, CODE and VALID to the macro pins
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# rst_n is EN, asynchronous to CLK. Only its assertion acts at once, and the release reaches the
# state through the two-stage synchroniser, so we bound the reset net's delay and drop its hold check.
set_max_delay -ignore_clock_latency 5.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# TEST is a static pin, asynchronous to CLK, and reaches the state through its own synchroniser
set_false_path -from [get_ports test]
