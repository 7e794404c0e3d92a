current_design albedo_ctrl

# Only the layout routed at 16 MHz is re-timed with this file. Each -max port
# delay is half of its 16 MHz value, the same share of the period, and the
# -min delays and the reset bound are unchanged.

# clock
create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

set bus_inputs [get_ports {start test_dac test_code[*]}]
set bus_outputs [get_ports {dout[*] eoc ready}]
set analog_outputs [get_ports {trk bst rtop rlsb oos clk_cmp pg[*] ng[*] lb[*] tg[*] bias_pd cmp_en cmp_fast trim[*]}]

# microcontroller bus
set_input_delay -max 10 -clock clk $bus_inputs
set_input_delay -min 1 -clock clk $bus_inputs
set_output_delay -max 10 -clock clk $bus_outputs
set_output_delay -min 0 -clock clk $bus_outputs

# The comparator's decision is due 7.5 ns after the falling edge, which leaves
# room for the clk_cmp output and the latch decision time of the cmp bench.
set_input_delay -max 7.5 -clock clk -clock_fall [get_ports dcmp]
set_input_delay -min 1 -clock clk -clock_fall [get_ports dcmp]

# analog controls
set_output_delay -max 2.5 -clock clk $analog_outputs
set_output_delay -min 0 -clock clk $analog_outputs

# asynchronous reset into the synchroniser, and pd and fast into theirs
set_max_delay 10 -ignore_clock_latency -from [get_ports {rst_n pd fast}]
set_false_path -hold -from [get_ports {rst_n pd fast}]
