albedo-split power modes at 1 MS/s
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param tclk=62.5n
.include ../build/xschem/albedo_sampler.spice
.include ../build/xschem/albedo_cdac.spice
.include ../build/xschem/albedo_drv.spice
.include ../build/xschem/albedo_bias.spice
.include ../build/xschem/albedo_preamp1.spice
.include ../build/xschem/albedo_preamp2.spice
.include ../build/xschem/albedo_latch.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/albedo_cmp.spice
.include ../spice/albedo_afe.spice
.include ../spice/albedo_adc.spice
.include modes_set.spice
.include albedo_frame.spice
.end
