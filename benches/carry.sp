albedo-split carry steps in test mode after calibration
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param tclk=62.5n tramp=1u trst={tramp+0.3*tclk}
* test mode holds the code from the clock tramp/tclk + 66 on
.param tcode={(tramp/tclk+65.5)*tclk}
.csparam tcode={tcode}
.csparam tclk={tclk}
.csparam vccd={vccd}
.csparam vref={vref}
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
.include albedo_frame.spice

vstart start 0 0
vpd pd_src 0 0
rpd pd_src pd 50
vfast fast_src 0 0
rfast fast_src fast 50
vtest test_dac 0 {vccd}
vin vin_src 0 0
.include carry_codes.spice

.control
set num_threads=1
let tstop = tcode + (ncodes + 1)*tclk
save v(xadc.top) v(xadc.lsbtop) v(ready) v(rst_n) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
tran 0.2n $&tstop

* top read 2 ns before the end of each code's clock
let threshold = vccd/2
meas tran trim_bit4 find v(trim4) at=$&tstop
meas tran trim_bit3 find v(trim3) at=$&tstop
meas tran trim_bit2 find v(trim2) at=$&tstop
meas tran trim_bit1 find v(trim1) at=$&tstop
meas tran trim_bit0 find v(trim0) at=$&tstop
let trim_code = 16*(trim_bit4 gt threshold) + 8*(trim_bit3 gt threshold) + 4*(trim_bit2 gt threshold) + 2*(trim_bit1 gt threshold) + (trim_bit0 gt threshold)
meas tran lsbtop_min_v min v(xadc.lsbtop) from=$&tcode to=$&tstop
meas tran lsbtop_max_v max v(xadc.lsbtop) from=$&tcode to=$&tstop
meas tran top_min_v min v(xadc.top) from=$&tcode to=$&tstop
meas tran top_max_v max v(xadc.top) from=$&tcode to=$&tstop
print trim_code

set tran_plot = "$curplot"
linearize v(xadc.top)
let first = {$tran_plot}.tcode
let period = {$tran_plot}.tclk
let count = {$tran_plot}.ncodes
let grid = time[1] - time[0]
let held = vector(count)
let index = 0
dowhile index < count
  let at = floor((first + (index + 1.5)*period - 2n - time[0])/grid)
  let held[index] = v(xadc.top)[at]
  let index = index + 1
end

source $ROOT/benches/carry_errors.ngs
let lsb_uv = lsb*1e6
print worst_err_lsb max_err_lsb min_err_lsb lsb_uv
.endc
.end
