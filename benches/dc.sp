albedo-split dc set at 1 MS/s
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param tclk=62.5n
.include dc_set.spice
.end
