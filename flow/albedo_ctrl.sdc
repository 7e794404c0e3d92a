current_design albedo_ctrl

# clock
create_clock -name clk -period 62.5 [get_ports clk]

# The clock comes from the microcontroller's PLL, so allow for its jitter.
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

# Bus inputs come from registers of the microcontroller on the same clock. Up to
# 20 ns goes to its clock-to-output, address decode and wiring across the die,
# and 1 ns is the shortest clock-to-output of a register with no logic after it.
set_input_delay -max 20 -clock clk $bus_inputs
set_input_delay -min 1 -clock clk $bus_inputs

# The bus registers that read the result allow 20 ns for wiring and their own
# setup, and their hold time is taken as zero.
set_output_delay -max 20 -clock clk $bus_outputs
set_output_delay -min 0 -clock clk $bus_outputs

# dcmp comes from the comparator's SR latch, which fires when clk_cmp rises on
# the falling edge. 15 ns covers the clk_cmp output, the latch decision (10 ns
# at most) and the SR stage, and dcmp never moves sooner than 1 ns after it.
set_input_delay -max 15 -clock clk -clock_fall [get_ports dcmp]
set_input_delay -min 1 -clock clk -clock_fall [get_ports dcmp]

# The analog controls drive switch drivers beside the macro. 5 ns is left for
# those wires and their buffers, and the switches have no hold requirement.
set_output_delay -max 5 -clock clk $analog_outputs
set_output_delay -min 0 -clock clk $analog_outputs

# rst_n is asynchronous and only clears the two-stage synchroniser, whose
# release is retimed, so it is bounded by a delay instead of a clock.
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# pd and fast are asynchronous levels, each taken through two flops, so they
# are bounded the same way.
set_max_delay 10 -ignore_clock_latency -from [get_ports {pd fast}]
set_false_path -hold -from [get_ports {pd fast}]
