set results $::env(ALBEDO_RESULTS)
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

define_corners slow fast
read_liberty -corner slow $lib/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb

# The flow's final report extracted one parasitic set for both corners, so
# the same SPEF is read here for both.
read_spef $results/6_final.spef
read_sdc $::env(ALBEDO_SDC)
set_propagated_clock [all_clocks]

report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
foreach corner {slow fast} {
  puts "corner $corner"
  report_checks -scenes $corner -path_delay min_max -format slack_only -digits 3
}
report_checks -path_delay max -digits 3 -format full_clock_expanded
report_checks -path_delay min -digits 3 -format full_clock_expanded

# netlist with supply pins for LVS
if {[info exists ::env(ALBEDO_POWERED_NETLIST)]} {
  write_verilog -include_pwr_gnd $::env(ALBEDO_POWERED_NETLIST)
}
