albedo-split dc set at 2 MS/s
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param tclk=31.25n
.include dc_set.spice
.end
