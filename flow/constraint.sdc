current_design vga_testctl

# CLOCK
# The tester's tck at 50 MHz.
create_clock -name tck -period 20 [get_ports tck]

# PINS
# The tester moves tdi, tld and trst_n at the falling edge of tck. trst_n is timed like the
# others, so its release meets recovery and removal at the registers.
set_input_delay 10 -clock tck [get_ports {tdi tld trst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {tck tdi tld trst_n}]
set_output_delay 4 -clock tck [all_outputs]
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
