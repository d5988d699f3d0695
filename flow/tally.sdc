# Test-mode tally: the comparator's clock; every register takes the falling edge
# The tester's logic runs on clk: it changes rst and start after the rising edge and samples
# count and done at the next rising edge, half a period after the tally changes them

set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.10 [get_clocks clk]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# INPUTS
# Q settles at most 15 ns after the rising edge and holds until the next one (SR latch)
set_input_delay -clock clk -max 15.0 [get_ports q]
set_input_delay -clock clk -min 0.0 [get_ports q]
# rst and start: the tester's registers and wiring, a fifth of the period at most
set_input_delay -clock clk -max 20.0 [get_ports {rst start}]
set_input_delay -clock clk -min 0.5 [get_ports {rst start}]

# OUTPUTS
# the tester's input path and setup, a fifth of the period; its hold, 0.5 ns
set_output_delay -clock clk -max 20.0 [get_ports {count[*] done}]
set_output_delay -clock clk -min -0.5 [get_ports {count[*] done}]

# DERATES: 5 % early and late on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
