# ambrez_cal: timing constraints. CLK is the 10 MHz master clock; at the top level it rises 75 ns
# into each period of the phases (the SDC's time 0 is a rising CLK edge).
current_design ambrez_cal

create_clock -name clk -period 100 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# 5% derate, early and late, on cells and nets.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CMP: the comparators' SR latches change 47 to 50 ns and 97 to 100 ns into each period, that is
# 72 to 75 ns after a CLK edge (setup) and at least 22 ns after it (hold). They reach the logic
# through two flip-flops, so the first is also a synchroniser.
set_input_delay -clock clk -max 75 [get_ports {CMP[*]}]
set_input_delay -clock clk -min 20 [get_ports {CMP[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {CMP[*]}]

# RST_N: asynchronous; it clears the reset synchroniser's two flip-flops at once and its release
# is synchronised by them. Bound its path, with no hold check.
set_max_delay 20 -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports RST_N]

# Outputs: the trim codes, HALF and CAL must settle before the comparators' next decision at
# 47 ns into the period, 72 ns after the CLK edge that changes them: 28 ns left outside.
set_output_delay -clock clk -max 28 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
# Each output drives a buffer at the analog blocks and about 100 um of wire.
set_load 0.02 [all_outputs]
