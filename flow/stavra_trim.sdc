# CLOCK
# CLK comes from the tester at 100 kHz nominal. Timing it at 100 ns (10 MHz)
# covers any tester clock with margin.
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]    ;# buf_2 driver at each analog input, with wire

# ASYNCHRONOUS INPUTS
# TEST, RST_N and EN have no fixed phase to CLK. Each clears a two-flop
# synchroniser at once and is released on clock edges: TEST its own, and RST_N
# and EN, ANDed, the reset synchroniser. They keep an input delay all the same, so that the wire to
# the first stage, the reset recovery and the raw TEST gating of the outputs stay
# bounded.
set_input_delay -clock clk 20.0 [get_ports {test rst_n en}]

# FUSE CODE TO CODE
set_input_delay -clock clk 20.0 [get_ports {trim[*]}]
set_output_delay -clock clk 20.0 [get_ports {code[*] half comp_en}]

# COMPARATOR AND TESTER
# The comparator decides on the falling edge, and the tester samples SDO and
# DONE on the falling edge, so these ports count from that edge.
set_input_delay -clock clk -clock_fall 10.0 [get_ports comp]
set_output_delay -clock clk -clock_fall 20.0 [get_ports {sdo done}]
