* steps of top and lsbtop when their reset switches open at the sampling edge, input at vcm,
* then top's settling when the drivers engage at code 768
.param period=62.5n tsample={3.5*period}
.param tbst={1.5*period} tread={tsample+20n} topen={tsample+0.5*period} tengage={tsample+period}
.param tstop={tengage+30n}
.csparam tsample={tsample} tread={tread} tengage={tengage} tstop={tstop} vccd={vccd}

vvdda vdda 0 {vdd}
vvccd vccd 0 {vccd}
vcmp_en cmp_en 0 {vccd}
vvref vref_src 0 {vref}
rvref vref_src vref 50
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 50
vvin vin_src 0 {vcm}
rvin vin_src vin 50

xafe vin vref vcm trk bst rtop rlsb oos clk_cmp 0 cmp_en 0
+ pg9 pg8 pg7 pg6 pg5 pgd ng9 ng8 ng7 ng6 ng5 ngd
+ lb4 lb3 lb2 lb1 lb0 lbt tg4 tg3 tg2 tg1 tg0 tgh
+ dcmp top lsbtop vdda 0 albedo_afe
cdcmp dcmp 0 5f

* tracking as in a conversion, then top, lsbtop and storage open on one edge,
* the gates half a clock later and the drivers half a clock after that;
* lsb plates low, trim code 16 and the half step grounded
vtrk ctrk 0 pwl(0 {vccd} {topen} {vccd} {topen+100p} 0)
vbst cbst 0 pwl(0 0 {tbst} 0 {tbst+1n} {vccd} {topen} {vccd} {topen+100p} 0)
vengage cengage 0 pwl(0 {vccd} {tengage} {vccd} {tengage+100p} 0)
vrelease crelease 0 pwl(0 0 {tengage} 0 {tengage+100p} {vccd})
vres cres 0 pwl(0 {vccd} {tsample} {vccd} {tsample+100p} 0)
vlow low 0 0
vhigh high 0 {vccd}
xbtrk ctrk 0 0 vccd vccd trk sky130_fd_sc_hd__buf_2
xbbst cbst 0 0 vccd vccd bst sky130_fd_sc_hd__buf_2
xbrtop cres 0 0 vccd vccd rtop sky130_fd_sc_hd__buf_2
xbrlsb cres 0 0 vccd vccd rlsb sky130_fd_sc_hd__buf_2
xboos cres 0 0 vccd vccd oos sky130_fd_sc_hd__buf_2
xbclk low 0 0 vccd vccd clk_cmp sky130_fd_sc_hd__buf_2
xbpgup cengage 0 0 vccd vccd pgup sky130_fd_sc_hd__buf_2
xbngup low 0 0 vccd vccd ngup sky130_fd_sc_hd__buf_2
xbpgdown high 0 0 vccd vccd pgdown sky130_fd_sc_hd__buf_2
xbngdown crelease 0 0 vccd vccd ngdown sky130_fd_sc_hd__buf_2
xblb high 0 0 vccd vccd lball sky130_fd_sc_hd__buf_2
xbt4 high 0 0 vccd vccd t4on sky130_fd_sc_hd__buf_2
xbtx low 0 0 vccd vccd toff sky130_fd_sc_hd__buf_2
vpg9 pgup pg9 0
vpg8 pgup pg8 0
vpg7 pgdown pg7 0
vpg6 pgdown pg6 0
vpg5 pgdown pg5 0
vpgd pgdown pgd 0
vng9 ngup ng9 0
vng8 ngup ng8 0
vng7 ngdown ng7 0
vng6 ngdown ng6 0
vng5 ngdown ng5 0
vngd ngdown ngd 0
vlb4 lball lb4 0
vlb3 lball lb3 0
vlb2 lball lb2 0
vlb1 lball lb1 0
vlb0 lball lb0 0
vlbt lball lbt 0
vtg4 t4on tg4 0
vtg3 toff tg3 0
vtg2 toff tg2 0
vtg1 toff tg1 0
vtg0 toff tg0 0
vtgh t4on tgh 0

.control
set num_threads=1
save top lsbtop vcm rtop oos
tran 0.1n $&tstop
let before = tsample - 1n
meas tran top_before find v(top) at=$&before
meas tran vcm_before find v(vcm) at=$&before
meas tran lsbtop_before find v(lsbtop) at=$&before
meas tran top_after find v(top) at=$&tread
meas tran lsbtop_after find v(lsbtop) at=$&tread
let top_step_v = top_after - top_before
let lsbtop_step_v = lsbtop_after - lsbtop_before
let top_held_v = top_before - vcm_before
echo "top_step_v = $&top_step_v"
echo "lsbtop_step_v = $&lsbtop_step_v"
echo "top_held_v = $&top_held_v"
let half = vccd/2
meas tran rtop_cross when v(rtop)=$&half fall=1
meas tran oos_cross when v(oos)=$&half fall=1
let oos_after_rtop_ps = (oos_cross - rtop_cross)*1e12
echo "oos_after_rtop_ps = $&oos_after_rtop_ps"

* top's settling as one time constant: the last time it crosses 0.1 % of the
* step above its final value, over ln(1000), because the first nanosecond rings
meas tran top_start find v(top) at=$&tengage
meas tran top_final find v(top) at=$&tstop
let band = top_final + 0.001*(top_final - top_start)
meas tran t_settled when v(top)=$&band fall=last
let tau_dac_s = (t_settled - tengage)/ln(1000)
echo "tau_dac_s = $&tau_dac_s"
.endc
