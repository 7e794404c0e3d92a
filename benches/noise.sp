albedo comparator noise, a .noise estimate of the preamplifier chain
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/albedo_bias.spice
.include ../build/xschem/albedo_preamp1.spice
.include ../build/xschem/albedo_preamp2.spice
.include ../build/xschem/albedo_latch.spice
.include ../build/xschem/albedo_cdac.spice
.include ../spice/albedo_cmp.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include noise_estimate.spice
.end
