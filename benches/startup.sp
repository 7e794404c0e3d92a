albedo comparator bias start-up, power-down, wake and enable
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/albedo_bias.spice
.include ../build/xschem/albedo_preamp1.spice
.include ../build/xschem/albedo_preamp2.spice
.include ../build/xschem/albedo_latch.spice
.include ../build/xschem/albedo_cdac.spice
.include ../spice/albedo_cmp.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include top_lsb.spice
.csparam vccd_level={vccd}

* vdda ramps from zero in 1 us, or is steady; vccd is steady throughout
vramp ramp 0 pwl(0 0 1u 1)
vsteady steady 0 0
bsupply supply_level 0 v = {vdd}*min(1, v(ramp) + v(steady))
vsupply vdda supply_level 0
vdigital vccd 0 {vccd}

* the controls change together at 3 us: bias_pd falls, cmp_en rises
vevent event 0 pwl(0 1 3u 1 3.001u 0)
vpd_hold pd_hold 0 0
ven_hold en_hold 0 0
voos_on oos_on 0 1
vfast_on fast_on 0 0
bbias_pd bias_pd_source 0 v = {vccd}*v(pd_hold)*v(event)
bcmp_en cmp_en_source 0 v = {vccd}*(1 - v(en_hold)*v(event))
boos oos_source 0 v = {vccd}*v(oos_on)
bcmp_fast cmp_fast_source 0 v = {vccd}*v(fast_on)
xbias_pd bias_pd_source 0 0 vccd vccd bias_pd sky130_fd_sc_hd__buf_2
xcmp_en cmp_en_source 0 0 vccd vccd cmp_en sky130_fd_sc_hd__buf_2
xoos oos_source 0 0 vccd vccd oos sky130_fd_sc_hd__buf_2
xcmp_fast cmp_fast_source 0 0 vccd vccd cmp_fast sky130_fd_sc_hd__buf_2

* input at vcm through the top's source, with 5 mv of offset standing for a
* 3 sigma mismatch of the first pair, so that storage has something to hold
vcm vcm_source 0 0.75
rcm vcm_source inn 50
vin top_source vcm_source dc 5m ac 1
rtop top_source inp 50
ctop inp 0 6.7p
vclk clk 0 0
xcmp inp inn oos clk bias_pd cmp_en cmp_fast dcmp vdda 0 albedo_cmp

* copy of the first preamplifier's tail reads the bias current
vprobe probe 0 0.9
xprobe probe xcmp.vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0

.control
set num_threads=1
let lsb_value = $lsb_top*1e-6
set lsb = $&lsb_value
let half_value = vccd_level/2
set half = $&half_value

* start-up from a zero start as vdda ramps, bias on
save vprobe#branch
tran 2n 4u uic
let ibias = -i(vprobe)
meas tran ibias_final find ibias at=4u
let error = abs(ibias/ibias_final - 1)
meas tran settle when error=0.01 cross=last
let settle_us = settle*1e6
let ibias_ua = ibias_final*1e6
set reference = $&ibias_final
set settle_value = $&settle_us
set ibias_value = $&ibias_ua
destroy all

* vdda ramps with power-down held, then power-down ends at 3 us; the supply
* current is read over a microsecond once the nodes settle, and the wake
* runs to the tail current within 1 % of the start-up's final value. A bias
* still off at 6 us reports the whole 3 us window.
alter vpd_hold dc = 1
alter ven_hold dc = 1
alter voos_on dc = 0
save vprobe#branch vsupply#branch bias_pd
tran 2n 6u uic
meas tran pd_current avg i(vsupply) from=2u to=3u
let pd_startup_ua = -1e6*pd_current
let error = abs(-i(vprobe)/$reference - 1)
meas tran release when v(bias_pd)=$half fall=1
meas tran error_end find error at=6u
if error_end gt 0.01
  let wake_us = 6e-6 - release
else
  meas tran wake when error=0.01 cross=last from=$&release
  let wake_us = wake - release
end
let wake_us = wake_us*1e6
set pd_value = $&pd_startup_ua
set wake_value = $&wake_us
destroy all

* enable with the bias on: gains to each stage's drains first, then cmp_en
* rises at 3 us with storage on; what storage holds is referred to the
* input by those gains, and the stretch lasts until it is within 0.05 lsb
* of its final value; once in the 1 ms/s mode and once in the fast mode
alter vsteady dc = 1
alter vpd_hold dc = 0
foreach mode 0 1
  alter vfast_on dc = $mode
  alter ven_hold dc = 0
  alter voos_on dc = 0
  save xcmp.xpre1.dn xcmp.xpre1.dp xcmp.xpre2.dn xcmp.xpre2.dp
  op
  ac lin 1 1e5 1e5
  let gain1 = mag(v(xcmp.xpre1.dn) - v(xcmp.xpre1.dp))
  let gain2 = mag(v(xcmp.xpre2.dn) - v(xcmp.xpre2.dp))
  set gain1_value = $&gain1
  set gain2_value = $&gain2
  destroy all
  alter ven_hold dc = 1
  alter voos_on dc = 1
  save xcmp.vbn xcmp.vcmi xcmp.xpre1.dn xcmp.xpre1.dp xcmp.midp xcmp.midn xcmp.xpre2.dn xcmp.xpre2.dp xcmp.latp xcmp.latn cmp_en
  tran 0.5n 4.5u
  let stored1 = (v(xcmp.xpre1.dn) - v(xcmp.midp)) - (v(xcmp.xpre1.dp) - v(xcmp.midn))
  let stored2 = (v(xcmp.xpre2.dn) - v(xcmp.latp)) - (v(xcmp.xpre2.dp) - v(xcmp.latn))
  meas tran stored1_final find stored1 at=4.5u
  meas tran stored2_final find stored2 at=4.5u
  let stored_error = abs((stored1 - stored1_final)/$gain1_value + (stored2 - stored2_final)/$gain2_value)/$lsb
  meas tran enable when v(cmp_en)=$half rise=1
  meas tran enabled when stored_error=0.05 cross=last from=$&enable
  let enable_ns = 1e9*(enabled - enable)
  meas tran vbn_before find v(xcmp.vbn) at=$&enable
  meas tran vcmi_before find v(xcmp.vcmi) at=$&enable
  let vbn_change = abs(v(xcmp.vbn) - vbn_before)
  let vcmi_change = abs(v(xcmp.vcmi) - vcmi_before)
  meas tran vbn_step max vbn_change from=$&enable
  meas tran vcmi_step max vcmi_change from=$&enable
  let vbn_step_mv = 1000*vbn_step
  let vcmi_step_mv = 1000*vcmi_step
  if $mode eq 0
    set enable_value = $&enable_ns
    set vbn_value = $&vbn_step_mv
    set vcmi_value = $&vcmi_step_mv
  else
    set enable_fast_value = $&enable_ns
    set vbn_fast_value = $&vbn_step_mv
    set vcmi_fast_value = $&vcmi_step_mv
  end
  destroy all
end

echo "settle_us = $settle_value"
echo "ibias_ua = $ibias_value"
echo "wake_us = $wake_value"
echo "pd_startup_ua = $pd_value"
echo "enable_settle_ns = $enable_value"
echo "vbn_step_mv = $vbn_value"
echo "vcmi_step_mv = $vcmi_value"
echo "enable_settle_fast_ns = $enable_fast_value"
echo "vbn_step_fast_mv = $vbn_fast_value"
echo "vcmi_step_fast_mv = $vcmi_fast_value"
.endc
.end
