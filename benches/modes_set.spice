* power modes: calibration after a supply ramp, a conversion of 0.1 V, an
* idle with start low, the first conversion of 0.55 V after it and a
* back-to-back one of the same input, then a conversion of 1.4 V cut in a bit
* cycle by pd, power-down, and a conversion of 0.95 V after the wake
.param tramp=1u trst={tramp+0.3*tclk}
.param tsample={(tramp/tclk+61)*tclk}
.param vfirst=0.1 vidle=0.55 vcut=1.4 vwake=0.95
.param idle_clocks=48 off_clocks=56

* pin edges fall on the falling clock edges, half a clock from the rising
* edges on which the controller takes start and pd
.param tstart_fall={tsample+3.5*tclk}
.param tstart_rise={tstart_fall+idle_clocks*tclk}
.param tpd_rise={tstart_rise+44*tclk}
.param tpd_fall={tpd_rise+off_clocks*tclk}
.param tstop={tpd_fall+32*tclk}

.csparam vccd={vccd}
.csparam vref={vref}
.csparam tclk={tclk}
.csparam tstop={tstop}
.csparam vfirst={vfirst}
.csparam vidle={vidle}
.csparam vwake={vwake}

* controls through 50 ohm with 1 ns edges
vstart start_src 0 pwl(0 0 {tramp} {vccd} {tstart_fall} {vccd} {tstart_fall+1n} 0
+ {tstart_rise} 0 {tstart_rise+1n} {vccd})
rstart start_src start 50
vpd pd_src 0 pwl(0 0 {tpd_rise} 0 {tpd_rise+1n} {vccd} {tpd_fall} {vccd} {tpd_fall+1n} 0)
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

* the input moves two clocks after the first sampling instant, in the bit
* cycles of the back-to-back conversion, and in power-down
.param tto_idle={tsample+2*tclk}
.param tto_cut={tpd_rise-14*tclk}
.param tto_wake={tpd_rise+20*tclk}
vin vin_src 0 pwl(0 {vfirst}
+ {tto_idle} {vfirst} {tto_idle+1n} {vidle}
+ {tto_cut} {vidle} {tto_cut+1n} {vcut}
+ {tto_wake} {vcut} {tto_wake+1n} {vwake})

.control
set num_threads=1
save v(eoc) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
save v(start) v(pd) v(vin) v(vcm) v(vdda) v(vref_src) v(vcm_src) i(vdda) i(vrefsrc) i(vcmsrc)
save v(xadc.top) v(xadc.rtop) v(xadc.bst) v(xadc.clk_cmp) v(xadc.cmp_en) v(xadc.bias_pd)
save v(xadc.xafe.xsampler.ng) v(xadc.xafe.xcmp.vbn) v(xadc.xafe.xcmp.vcmi)
save v(xadc.xafe.b9) v(xadc.xafe.b8) v(xadc.xafe.b7) v(xadc.xafe.b6) v(xadc.xafe.b5) v(xadc.xafe.bd)

* a 1 ns step limit gives the figures of a 0.2 ns one within 0.001 lsb and 0.1 mV
tran 0.2n $&tstop 0 1n

let threshold = vccd/2
let lsb = vref/1024

* pin edges
meas tran t_start_fall when v(start)=$&threshold fall=1
meas tran t_start_rise when v(start)=$&threshold rise=1 td=$&t_start_fall
meas tran t_pd_rise when v(pd)=$&threshold rise=1
meas tran t_pd_fall when v(pd)=$&threshold fall=1

* four conversions end with eoc: the first, the one after idle, the
* back-to-back one and the one after the wake; the cut one has none
let nconv = 4
source $ROOT/benches/read_codes.ngs
compose inputs values $&vfirst $&vidle $&vidle $&vwake
let in_order = (eoc_times[0] lt t_start_rise) and (eoc_times[1] gt t_start_rise)
let in_order = in_order and (eoc_times[2] lt t_pd_rise) and (eoc_times[3] gt t_pd_fall)
if in_order eq 0
  echo "error: the conversions did not end in the order of the stimulus"
  quit 1
end
let errors = codes + 0.5 - inputs/lsb
let modes_err_lsb = vecmax(abs(errors))
let index = 0
dowhile index < nconv
  let number = index + 1
  let code = codes[index]
  let err = errors[index]
  echo "code_$&number = $&code"
  echo "err_lsb_$&number = $&err"
  let index = index + 1
end
print modes_err_lsb

* sampling instant of each conversion: the clock edge on which the top
* switch opens, the last time before its eoc
let samples = vector(nconv)
let index = 0
dowhile index < nconv
  let number = index + 1
  let early = eoc_times[index] - 13*tclk
  meas tran t_open_$&number when v(xadc.rtop)=$&threshold fall=1 td=$&early > /dev/null
  let samples[index] = floor(t_open_$&number/tclk)*tclk
  let index = index + 1
end

* one lsb at top, from the back-to-back conversion's first decision:
* top's step from the code 512 to 768 or 256
let first_cycle = samples[2] + 1.5*tclk - 1n
let second_cycle = samples[2] + 2.5*tclk - 1n
meas tran top_first find v(xadc.top) at=$&first_cycle
meas tran top_second find v(xadc.top) at=$&second_cycle
let msb_step = 256*lsb*(2*(codes[2] ge 512) - 1)
let attenuation = (top_second - top_first)/msb_step
print attenuation

* first conversion after idle against the back-to-back one: each input
* estimated from its code with bit 0 on trial and top's residue half a
* clock before the last decision
* (meas keeps seven digits, so it reads the residue rather than top)
let residue_wave = v(xadc.top) - v(vcm)
let estimates = vector(2)
let index = 0
dowhile index < 2
  let conversion = index + 1
  let before_last = samples[conversion] + 10.5*tclk - 1n
  meas tran residue_$&conversion find residue_wave at=$&before_last > /dev/null
  let residue = residue_$&conversion
  let trial = 2*floor(codes[conversion]/2) + 1
  let estimates[index] = trial - residue/(attenuation*lsb)
  echo "top_residue_v_$&conversion = $&residue"
  let index = index + 1
end
let first_after_idle_lsb = abs(estimates[0] - estimates[1])
print first_after_idle_lsb

* wake: pd's fall to the rising edge of the eoc after it
let wake_time_us = (eoc_times[3] - t_pd_fall)*1e6
print wake_time_us

* vdda, vref and vcm, each source with its own sign
let p_vdda = -v(vdda)*i(vdda)
let p_vref = -v(vref_src)*i(vrefsrc)
let p_vcm = -v(vcm_src)*i(vcmsrc)
let p_total = p_vdda + p_vref + p_vcm

* idle power over the last microsecond of idle, the nodes settled since
let idle_stop = t_start_rise - 2n
let idle_start = idle_stop - 1u
meas tran idle_vdda avg p_vdda from=$&idle_start to=$&idle_stop
meas tran idle_vref avg p_vref from=$&idle_start to=$&idle_stop
meas tran idle_vcm avg p_vcm from=$&idle_start to=$&idle_stop
let idle_power = abs(idle_vdda) + abs(idle_vref) + abs(idle_vcm)
let idle_power_uw = 1e6*idle_power
let idle_vdda_uw = 1e6*idle_vdda
let idle_vref_uw = 1e6*idle_vref
let idle_vcm_uw = 1e6*idle_vcm
print idle_power_uw idle_vdda_uw idle_vref_uw idle_vcm_uw

* energy of a conversion after idle: the power of vdda, vref and vcm less the
* idle power, from start's rise to the rising edge of its eoc
let t_after_idle = eoc_times[1]
meas tran energy_total integ p_total from=$&t_start_rise to=$&t_after_idle
let conversion_energy = energy_total - (idle_vdda + idle_vref + idle_vcm)*(t_after_idle - t_start_rise)
let conversion_energy_pj = 1e12*conversion_energy
let power_100ksps_uw = idle_power_uw + 1e6*1e5*conversion_energy
print conversion_energy_pj power_100ksps_uw

* power-down current over the last 1.5 us before the wake, from 1.6 us after
* the bias is switched off
let off_stop = t_pd_fall - 2n
let off_start = off_stop - 1.5u
meas tran off_vdda avg i(vdda) from=$&off_start to=$&off_stop
meas tran off_vref avg i(vrefsrc) from=$&off_start to=$&off_stop
meas tran off_vcm avg i(vcmsrc) from=$&off_start to=$&off_stop
let pd_current_ua = 1e6*(abs(off_vdda) + abs(off_vref) + abs(off_vcm))
let pd_vdda_ua = -1e6*off_vdda
let pd_vref_ua = -1e6*off_vref
let pd_vcm_ua = -1e6*off_vcm
print pd_current_ua pd_vdda_ua pd_vref_ua pd_vcm_ua

* vbn and vcmi from their idle values as the comparator is enabled, up to
* the sampling instant of the conversion after idle
meas tran t_enable when v(xadc.cmp_en)=$&threshold rise=1 td=$&t_start_rise
let settled_at = t_enable - 1n
meas tran vbn_idle find v(xadc.xafe.xcmp.vbn) at=$&settled_at
meas tran vcmi_idle find v(xadc.xafe.xcmp.vcmi) at=$&settled_at
let enabled = (time ge t_enable) and (time le samples[1])
let vbn_step_mv = 1e3*vecmax(enabled*abs(v(xadc.xafe.xcmp.vbn) - vbn_idle))
let vcmi_step_mv = 1e3*vecmax(enabled*abs(v(xadc.xafe.xcmp.vcmi) - vcmi_idle))
print vbn_step_mv vcmi_step_mv

* pd entry, from pd's rise to two clocks after the bias is switched off:
* top, and top and the msb plates inside ground and vdda
meas tran t_off when v(xadc.bias_pd)=$&threshold rise=1 td=$&t_pd_rise
let entry = (time ge t_pd_rise) and (time le t_off + 2*tclk)
let top_min_v = vecmin(v(xadc.top) + (1 - entry)*vccd)
let top_max_v = vecmax(entry*v(xadc.top))
let pd_node_margin_v = vccd
foreach node xadc.top xadc.xafe.b9 xadc.xafe.b8 xadc.xafe.b7 xadc.xafe.b6 xadc.xafe.b5 xadc.xafe.bd
  let inside = min(v($node), v(vdda) - v($node))
  let pd_node_margin_v = min(pd_node_margin_v, vecmin(inside + (1 - entry)*vccd))
end
print top_min_v top_max_v pd_node_margin_v

* bit cycles of the cut conversion before pd took it: latch firings from its
* sampling instant to the bias switched off
let t_reference = eoc_times[2]
meas tran t_cut_open when v(xadc.rtop)=$&threshold fall=1 td=$&t_reference
let cut = (time ge t_cut_open) and (time le t_off)
let fired = cut*(v(xadc.clk_cmp) gt threshold)
let points = length(fired)
let pd_cut_after_bits = floor(mean(fired[1,points-1] gt fired[0,points-2])*(points - 1) + 0.5)
print pd_cut_after_bits

* boost margin below vccd, as in the dc set, over the cut conversion from
* the start of its tracking through the pd entry
let boost_window = (time ge t_cut_open - 4*tclk) and (time le t_off + 2*tclk)
let boosted = boost_window*(v(xadc.bst) gt threshold)
let boost_max_v = vecmax(boosted*abs(v(xadc.xafe.xsampler.ng) - v(vin)))
foreach plate b9 b8 b7 b6 b5 bd
  let boost_max_v = max(boost_max_v, vecmax(boosted*abs(v(xadc.xafe.xsampler.ng) - v(xadc.xafe.$plate))))
end
let pd_boost_margin_v = vccd - boost_max_v
print pd_boost_margin_v
.endc
