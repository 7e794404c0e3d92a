albedo comparator noise, a .noise estimate of the preamplifier chain
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/albedo_bias.spice
.include ../build/xschem/albedo_preamp.spice
.include ../build/xschem/albedo_latch.spice
.include ../build/xschem/albedo_cdac.spice
.include ../spice/albedo_cmp.spice
.include noise_estimate.spice
.end
