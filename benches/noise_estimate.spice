.options sparse
.include top_lsb.spice

* sources
vsupply vdda 0 {vdd}
vcm vcm_source 0 0.75
rcm vcm_source inn 50
vin top_source vcm_source dc 0 ac 1
rtop top_source inp 50
ctop inp 0 6.7p
voos oos 0 0
vclk clk 0 0
* comparator controls through the kit buffers: bias on, enabled, 1 ms/s current
vdigital vccd 0 {vccd}
vbias_pd bias_pd_source 0 0
vcmp_en cmp_en_source 0 {vccd}
vcmp_fast cmp_fast_source 0 0
xbias_pd bias_pd_source 0 0 vccd vccd bias_pd sky130_fd_sc_hd__buf_2
xcmp_en cmp_en_source 0 0 vccd vccd cmp_en sky130_fd_sc_hd__buf_2
xcmp_fast cmp_fast_source 0 0 vccd vccd cmp_fast sky130_fd_sc_hd__buf_2

xcmp inp inn oos clk bias_pd cmp_en cmp_fast dcmp vdda 0 albedo_cmp
cload dcmp 0 5f

* voltage across each pair of storage capacitors, differential
estore1p store1p 0 xcmp.xpre1.dn xcmp.midp 1
estore1n store1n 0 xcmp.xpre1.dp xcmp.midn 1
estore2p store2p 0 xcmp.xpre2.dn xcmp.latp 1
estore2n store2n 0 xcmp.xpre2.dp xcmp.latn 1

* kelvin at the corner, for the dac's kT/C
btemp kelvin 0 v = temper + 273.15
rtemp kelvin 0 1k

.control
set num_threads=1

* amplifying state, storage nodes held at vcmi only by the open switches
* tail margin of stage 1, inputs at vcm
op
let tail_vds = @m.xcmp.xpre1.xm3.msky130_fd_pr__nfet_01v8[vds]
let tail_vdsat = @m.xcmp.xpre1.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let tail_margin_mv = 1000*(tail_vds - tail_vdsat)
set tail_margin = $&tail_margin_mv
let kelvin = v(kelvin)
set kelvin_now = $&kelvin
let supply = v(vdda)
set supply_now = $&supply

* gains to the second stage and to the latch input
ac dec 20 1e3 1e10
let gain = mag(v(xcmp.latp, xcmp.latn))
let gain_first = mag(v(xcmp.midp, xcmp.midn))
meas ac chain_gain find gain at=1e6
meas ac stage1_gain find gain_first at=1e6
meas ac chain_bw_hz when gain=0.7071*chain_gain fall=1
let chain_bw_mhz = chain_bw_hz/1e6
set gainv = $&chain_gain
set gain1 = $&stage1_gain
set bandwidth = $&chain_bw_mhz

* chain noise at the decision, from 100 khz up, because offset storage at
* each conversion cancels what lies well below that
noise v(xcmp.latp, xcmp.latn) vin dec 20 1e5 1e10 1
let chain_rms_lsb = onoise_total/$gainv/($lsb_top*1e-6)
let load_power = onoise_total_r.xcmp.xpre1.xr1.rbody^2 + onoise_total_r.xcmp.xpre1.xr2.rbody^2
let load_power = load_power + onoise_total_r.xcmp.xpre1.xr3.rbody^2 + onoise_total_r.xcmp.xpre1.xr4.rbody^2
let load_noise_uv = 1e6*sqrt(load_power)/$gainv
set chain = $&chain_rms_lsb
set load_noise = $&load_noise_uv
destroy all

* storage state: what each pair of storage capacitors holds when storage
* ends is the stage's own noise over its bandwidth and the switches' kT/C;
* stage 1's share reaches the input through A1, stage 2's through A1 A2
alter voos dc = $supply_now
op
noise v(store1p, store1n) vin dec 20 1e5 1e11 1
let stored1_uv = 1e6*onoise_total
set stored1 = $&stored1_uv
destroy all
noise v(store2p, store2n) vin dec 20 1e5 1e11 1
let stored2_uv = 1e6*onoise_total
let stored1_uv = $stored1
let lsb = $lsb_top*1e-6
let stored_rms_lsb = sqrt((stored1_uv/$gain1)^2 + (stored2_uv/$gainv)^2)/1e6/lsb
let chain_rms_lsb = $chain
let vin_rms_lsb = sqrt(chain_rms_lsb^2 + stored_rms_lsb^2)
let vin_rms_uv = vin_rms_lsb*lsb*1e6

* dac kT/C on top's whole capacitance, apart from the comparator
let dac_ktc_lsb = sqrt(1.380649e-23*$kelvin_now/($top_capacitance*1e-12))/lsb

echo "vin_rms_lsb = $&vin_rms_lsb"
echo "chain_rms_lsb = $&chain_rms_lsb"
echo "stored_rms_lsb = $&stored_rms_lsb"
echo "stored1_uv = $&stored1_uv"
echo "stored2_uv = $&stored2_uv"
echo "vin_rms_uv = $&vin_rms_uv"
echo "dac_ktc_lsb = $&dac_ktc_lsb"
echo "load_noise_uv = $load_noise"
echo "tail_margin_mv = $tail_margin"
echo "chain_gain = $gainv"
echo "stage1_gain = $gain1"
echo "chain_bw_mhz = $bandwidth"
.endc
