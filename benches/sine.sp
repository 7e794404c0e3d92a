albedo-split 16 conversions of a 0.49 MHz sine at 1 MS/s
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param tclk=62.5n tramp=1u trst={tramp+0.3*tclk}
.param tsample={(tramp/tclk+61)*tclk}
.csparam tsample={tsample}
.csparam tclk={tclk}
.csparam vccd={vccd}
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

vstart start 0 {vccd}
vpd pd_src 0 0
rpd pd_src pd 50
vfast fast_src 0 0
rfast fast_src fast 50
vtest test_dac 0 0
vcode9 test_code9 0 0
vcode8 test_code8 0 0
vcode7 test_code7 0 0
vcode6 test_code6 0 0
vcode5 test_code5 0 0
vcode4 test_code4 0 0
vcode3 test_code3 0 0
vcode2 test_code2 0 0
vcode1 test_code1 0 0
vcode0 test_code0 0 0

* 0.49 MHz, 0.1 dB below full scale, phase chosen so the samples spread over the codes
vin vin_src 0 sin({vref/2} {0.99*vref/2} 0.49meg 0 0 17)

.control
set num_threads=1
let nconv = 16
let tstop = tsample + (nconv - 1)*16*tclk + 13*tclk
save v(eoc) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
save v(xadc.top) v(xadc.lsbtop)
tran 0.5n $&tstop

let threshold = vccd/2
source $ROOT/benches/read_codes.ngs
meas tran top_min_v min v(xadc.top) from=$&tsample to=$&tstop
meas tran top_max_v max v(xadc.top) from=$&tsample to=$&tstop

* code record for the sine fit
set tran_plot = "$curplot"
setplot new
let index = vector(16)
let code_record = {$tran_plot}.codes
setscale code_record index
wrdata sine_codes.txt code_record
setplot $tran_plot
.endc
.end
