current_design testctl

# The tester's clk runs at 22 to 43 kHz. A 50 ns period is far tighter,
# so the slack shown here bounds every tester clock.
set period 50.0
set io_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# tester inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay $io_delay -clock clk [get_ports {key code[*]}]

# The tester drives rst_n from the same vector clock as key, so it gets the
# same input delay and the flops' recovery and removal checks stay timed.
set_input_delay $io_delay -clock clk [get_ports rst_n]

# analog loads: mux and follower gates, the injection capacitor
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.05 [all_outputs]
