set layout [readnet spice albedo_ctrl.spice]
set source [readnet spice $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
readnet verilog $::env(ALBEDO_POWERED_NETLIST) $source
lvs "$layout albedo_ctrl" "$source albedo_ctrl" \
    $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl lvs.rpt -json
