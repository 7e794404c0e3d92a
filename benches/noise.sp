albedo comparator noise, a .noise estimate of the preamplifier chain
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/albedo_bias.spice
.include ../build/xschem/albedo_preamp.spice
.include ../build/xschem/albedo_latch.spice
.include ../spice/albedo_cmp.spice
.options sparse

* sources
vsupply vdda 0 {vdd}
vcm vcm_source 0 0.75
rcm vcm_source inn 50
vin top_source vcm_source dc 0 ac 1
rtop top_source inp 50
ctop inp 0 6.7p
voos oos 0 0
vclk clk 0 0

xcmp inp inn oos clk dcmp vdda 0 albedo_cmp
cload dcmp 0 5f

.control
set num_threads=1

* amplifying state, storage nodes held at vcmi only by the open switches
* tail margin of stage 1, inputs at vcm
op
let tail_vds = @m.xcmp.xpre1.xm3.msky130_fd_pr__nfet_01v8[vds]
let tail_vdsat = @m.xcmp.xpre1.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let tail_margin_mv = 1000*(tail_vds - tail_vdsat)
set tail_margin = $&tail_margin_mv

* chain gain to the latch input
ac dec 20 1e3 1e10
let gain = mag(v(xcmp.latp, xcmp.latn))
meas ac chain_gain find gain at=1e6
meas ac chain_bw_hz when gain=0.7071*chain_gain fall=1
let chain_bw_mhz = chain_bw_hz/1e6
set gainv = $&chain_gain
set bandwidth = $&chain_bw_mhz

* output noise from 100 khz up, because offset storage at each conversion
* cancels what lies well below that. The chain's own poles end the band.
noise v(xcmp.latp, xcmp.latn) vin dec 20 1e5 1e10 1
let vin_rms_uv = 1e6*onoise_total/$gainv
let vin_rms_lsb = onoise_total/$gainv/(1.5/1024)
let load_noise_uv = 1e6*sqrt(onoise_total_r.xcmp.xpre1.xr1.rbody^2 + onoise_total_r.xcmp.xpre1.xr2.rbody^2)/$gainv

echo "vin_rms_lsb = $&vin_rms_lsb"
echo "vin_rms_uv = $&vin_rms_uv"
echo "load_noise_uv = $&load_noise_uv"
echo "tail_margin_mv = $tail_margin"
echo "chain_gain = $gainv"
echo "chain_bw_mhz = $bandwidth"
.endc
.end
