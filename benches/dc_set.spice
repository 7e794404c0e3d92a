* dc set: calibration after a supply ramp, then 0.1, 1.4, 0.1, 0.55, 0.95,
* 1.49 and 0.01 V, each changed two clocks after the previous sampling instant;
* the last two reach both ends of the range for the stress and range figures
.param tramp=1u trst={tramp+0.3*tclk}
.param tsample={(tramp/tclk+61)*tclk}
.csparam vccd={vccd}
.csparam vref={vref}
.csparam tclk={tclk}
.csparam tsample={tsample}

vstart start 0 {vccd}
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

* powered, with the comparator current that the deck's clock needs (fast_mode)
vpd pd_src 0 0
rpd pd_src pd 50
vfast fast_src 0 {fast_mode*vccd}
rfast fast_src fast 50

.param tstep={2*tclk}
.param tconv={16*tclk}
vin vin_src 0 pwl(0 0.1
+ {tsample+tstep} 0.1 {tsample+tstep+1n} 1.4
+ {tsample+tconv+tstep} 1.4 {tsample+tconv+tstep+1n} 0.1
+ {tsample+2*tconv+tstep} 0.1 {tsample+2*tconv+tstep+1n} 0.55
+ {tsample+3*tconv+tstep} 0.55 {tsample+3*tconv+tstep+1n} 0.95
+ {tsample+4*tconv+tstep} 0.95 {tsample+4*tconv+tstep+1n} 1.49
+ {tsample+5*tconv+tstep} 1.49 {tsample+5*tconv+tstep+1n} 0.01)

.control
set num_threads=1
compose inputs values 0.1 1.4 0.1 0.55 0.95 1.49 0.01
let nconv = length(inputs)
let tstop = tsample + (nconv - 1)*16*tclk + 13*tclk

save v(eoc) v(ready) v(rst_n) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) i(vdda) i(vrefsrc) i(vcmsrc) v(vref_src) v(vcm_src) v(vdda)
save v(vin) v(vcm) v(xadc.xafe.xsampler.ng) v(xadc.xafe.xsampler.trkb) v(xadc.bst)
save v(xadc.xafe.b9) v(xadc.xafe.b8) v(xadc.xafe.b7) v(xadc.xafe.b6) v(xadc.xafe.b5) v(xadc.xafe.bd)
save v(xadc.xafe.l4) v(xadc.xafe.l3) v(xadc.xafe.l2) v(xadc.xafe.l1) v(xadc.xafe.l0) v(xadc.xafe.lt)
save v(xadc.xafe.t4) v(xadc.xafe.t3) v(xadc.xafe.t2) v(xadc.xafe.t1) v(xadc.xafe.t0) v(xadc.xafe.th)
save v(xadc.tg4) v(xadc.tg3) v(xadc.tg2) v(xadc.tg1) v(xadc.tg0) v(xadc.tgh)
save v(xadc.xafe.xcmp.latp) v(xadc.xafe.xcmp.latn)
save v(xadc.top) v(xadc.lsbtop) v(xadc.rtop) v(xadc.oos) v(xadc.trk) v(xadc.ngd) v(xadc.clk_cmp)
save v(xadc.xafe.xcmp.xlatch.op) v(xadc.xafe.xcmp.xlatch.on)
tran 0.2n $&tstop

* codes against the ideal transfer, whose code k spans k to k+1 LSB
let threshold = vccd/2
source $ROOT/benches/read_codes.ngs
let lsb = vref/1024
let errors = codes + 0.5 - inputs/lsb
let worst_err_lsb = vecmax(abs(errors))
let index = 0
dowhile index < nconv
  let number = index + 1
  let code = codes[index]
  let err = errors[index]
  let level = inputs[index]
  echo "input_v_$&number = $&level"
  echo "code_$&number = $&code"
  echo "err_lsb_$&number = $&err"
  let index = index + 1
end

* top against vcm half a clock before the last decision of each conversion,
* with the dac at the decided bits and bit 0 on trial
let index = 0
dowhile index < nconv
  let number = index + 1
  let before_last = tsample + index*16*tclk + 10.5*tclk - 1n
  meas tran top_last find v(xadc.top) at=$&before_last > /dev/null
  meas tran vcm_last find v(vcm) at=$&before_last > /dev/null
  let residue = top_last - vcm_last
  echo "top_residue_v_$&number = $&residue"
  let index = index + 1
end
print worst_err_lsb

* calibration
meas tran t_release when v(rst_n)=$&threshold rise=1
meas tran t_ready when v(ready)=$&threshold rise=1 td=$&t_release
let cal_time_us = (t_ready - t_release)*1e6
print cal_time_us
meas tran trim_bit4 find v(trim4) at=$&tstop
meas tran trim_bit3 find v(trim3) at=$&tstop
meas tran trim_bit2 find v(trim2) at=$&tstop
meas tran trim_bit1 find v(trim1) at=$&tstop
meas tran trim_bit0 find v(trim0) at=$&tstop
let trim_code = 16*(trim_bit4 gt threshold) + 8*(trim_bit3 gt threshold) + 4*(trim_bit2 gt threshold) + 2*(trim_bit1 gt threshold) + (trim_bit0 gt threshold)
print trim_code

* analog power over whole conversions: vdda, vref and vcm
let power_start = tsample - 4*tclk
let power_stop = power_start + nconv*16*tclk
let p_vdda = -v(vdda)*i(vdda)
let p_vref = -v(vref_src)*i(vrefsrc)
let p_vcm = -v(vcm_src)*i(vcmsrc)
meas tran avg_vdda avg p_vdda from=$&power_start to=$&power_stop
meas tran avg_vref avg p_vref from=$&power_start to=$&power_stop
meas tran avg_vcm avg p_vcm from=$&power_start to=$&power_stop
let power_uw = (abs(avg_vdda) + abs(avg_vref) + abs(avg_vcm))*1e6
let vdda_uw = avg_vdda*1e6
let vref_uw = avg_vref*1e6
let vcm_uw = avg_vcm*1e6
print power_uw vdda_uw vref_uw vcm_uw

* node ranges while converting
meas tran top_min_v min v(xadc.top) from=$&power_start to=$&power_stop
meas tran top_max_v max v(xadc.top) from=$&power_start to=$&power_stop
meas tran lsbtop_min_v min v(xadc.lsbtop) from=$&power_start to=$&power_stop
meas tran lsbtop_max_v max v(xadc.lsbtop) from=$&power_start to=$&power_stop

* driver outputs, and top and the msb plates inside ground and vdda, after reset release
let released = time ge t_release
let plate_min_v = vccd
foreach plate b9 b8 b7 b6 b5 bd l4 l3 l2 l1 l0 lt t4 t3 t2 t1 t0 th
  let plate_min_v = min(plate_min_v, vecmin(v(xadc.xafe.$plate) + (1 - released)*vccd))
end
let node_margin_v = vccd
foreach node xadc.top xadc.xafe.b9 xadc.xafe.b8 xadc.xafe.b7 xadc.xafe.b6 xadc.xafe.b5 xadc.xafe.bd
  let inside = min(v($node), v(vdda) - v($node))
  let node_margin_v = min(node_margin_v, vecmin(inside + (1 - released)*vccd))
end
print plate_min_v node_margin_v

* trim switches: gate against the plate, after reset release
let trim_plate_min_v = vccd
let trim_gate_plate_max_v = 0
foreach bit 4 3 2 1 0 h
  let trim_plate_min_v = min(trim_plate_min_v, vecmin(v(xadc.xafe.t$bit) + (1 - released)*vccd))
  let trim_gate_plate_max_v = max(trim_gate_plate_max_v, vecmax(released*abs(v(xadc.tg$bit) - v(xadc.xafe.t$bit))))
end
let trim_stress_margin_v = vccd - trim_gate_plate_max_v
print trim_plate_min_v trim_stress_margin_v

* phase order of the second conversion at the block pins
let second = tsample + 16*tclk - 2*tclk
meas tran t_sample when v(xadc.rtop)=$&threshold fall=1 td=$&second
meas tran t_store when v(xadc.oos)=$&threshold fall=1 td=$&second
meas tran t_open when v(xadc.trk)=$&threshold fall=1 td=$&second
meas tran t_engage when v(xadc.ngd)=$&threshold rise=1 td=$&second
meas tran t_float when v(xadc.ngd)=$&threshold fall=1 td=$&t_engage
meas tran t_track when v(xadc.trk)=$&threshold rise=1 td=$&t_float
let gap_sample_open_ns = (t_open - t_sample)*1e9
let gap_open_engage_ns = (t_engage - t_open)*1e9
let gap_float_track_ns = (t_track - t_float)*1e9
let store_after_sample_ns = (t_store - t_sample)*1e9
let phase_gap_min_ns = min(gap_sample_open_ns, min(gap_open_engage_ns, gap_float_track_ns))
print gap_sample_open_ns gap_open_engage_ns gap_float_track_ns store_after_sample_ns phase_gap_min_ns

* in a calibration slot the resets open before storage ends
meas tran t_cal_reset when v(xadc.rtop)=$&threshold fall=1 td=$&t_release
meas tran t_cal_store when v(xadc.oos)=$&threshold fall=1 td=$&t_cal_reset
let cal_store_after_reset_ns = (t_cal_store - t_cal_reset)*1e9
print cal_store_after_reset_ns

* bit-cycle residue of the second conversion: the latch input half a clock
* less 2 ns after each DAC update, against its value just before the next
* update, referred to the input by the chain gain seen in the same cycle;
* only cycles that end within 8 lsb of the threshold are linear enough
let residue_lsb = 0
let cycles = 0
let bit = 0
dowhile bit < 10
  let update = t_sample + (1 + bit)*tclk
  let early = update + tclk/2 - 2n
  let late = update + tclk - 1n
  meas tran lat_early find v(xadc.xafe.xcmp.latp) at=$&early > /dev/null
  meas tran latn_early find v(xadc.xafe.xcmp.latn) at=$&early > /dev/null
  meas tran lat_late find v(xadc.xafe.xcmp.latp) at=$&late > /dev/null
  meas tran latn_late find v(xadc.xafe.xcmp.latn) at=$&late > /dev/null
  meas tran top_late find v(xadc.top) at=$&late > /dev/null
  meas tran vcm_late find v(vcm) at=$&late > /dev/null
  let settled = lat_late - latn_late
  let input_lsb = (top_late - vcm_late)/lsb
  if abs(input_lsb) lt 8
    if abs(input_lsb) gt 0.5
      let error = abs((lat_early - latn_early) - settled)/abs(settled)*abs(input_lsb)
      let residue_lsb = max(error, residue_lsb)
      let cycles = cycles + 1
    end
  end
  let bit = bit + 1
end
let bitcycle_residue_lsb = residue_lsb
let residue_cycles = cycles
print bitcycle_residue_lsb residue_cycles

* peak stress on the input switches after reset release: gate against the
* input side and against each plate, for the nmos gate and the pmos gates;
* margins below vccd of the nmos gate while bst is high (the boost), and of
* everything at any time
let window = time ge t_release
let boosted = window*(v(xadc.bst) gt threshold)
let boost_max_v = vecmax(boosted*abs(v(xadc.xafe.xsampler.ng) - v(vin)))
let vgs_n = vecmax(window*abs(v(xadc.xafe.xsampler.ng) - v(vin)))
let vgs_p = vecmax(window*abs(v(xadc.xafe.xsampler.trkb) - v(vin)))
let stress_vgs_max_v = max(vgs_n, vgs_p)
let stress_vgd_max_v = 0
foreach plate b9 b8 b7 b6 b5 bd
  let vgd_b = vecmax(boosted*abs(v(xadc.xafe.xsampler.ng) - v(xadc.xafe.$plate)))
  let boost_max_v = max(vgd_b, boost_max_v)
  let vgd_n = vecmax(window*abs(v(xadc.xafe.xsampler.ng) - v(xadc.xafe.$plate)))
  let vgd_p = vecmax(window*abs(v(xadc.xafe.xsampler.trkb) - v(xadc.xafe.$plate)))
  let stress_vgd_max_v = max(vgd_n, stress_vgd_max_v)
  let stress_vgd_max_v = max(vgd_p, stress_vgd_max_v)
end
let boost_margin_v = vccd - boost_max_v
let stress_max_v = max(stress_vgs_max_v, stress_vgd_max_v)
let stress_margin_v = vccd - stress_max_v
print stress_vgs_max_v stress_vgd_max_v boost_margin_v stress_margin_v

* late decisions: latch firings after reset release whose inner outputs are
* not half the supply apart when the latch clock falls
let fired = (v(xadc.clk_cmp) gt threshold)*(time ge t_release)
let points = length(fired)
let clock_change = fired[1,points-1] - fired[0,points-2]
let firings = floor(mean(clock_change lt 0)*(points - 1) + 0.5)
let half_supply = v(vdda)[points - 1]/2
let latch_separation = v(xadc.xafe.xcmp.xlatch.op) - v(xadc.xafe.xcmp.xlatch.on)
let late_decisions = 0
let firing = 1
while firing le firings
  meas tran t_latch_fall when v(xadc.clk_cmp)=$&threshold fall=$&firing td=$&t_release > /dev/null
  meas tran latch_apart_v find latch_separation at=$&t_latch_fall > /dev/null
  if abs(latch_apart_v) lt half_supply
    let late_decisions = late_decisions + 1
  end
  let firing = firing + 1
end
print firings late_decisions
.endc
