* on-resistance of the b9 transmission gate and of the top switch while boosted, against input,
* with the drawn dac and its drivers as the load
.param period=62.5n itest=50u itop=15u
.param tbst={1.5*period} tres={3.5*period} ton={2.5*period} tstop={3.45*period}
.csparam period={period} itest={itest} itop={itop} ton={ton} tstop={tstop} vref={vref}

vvdda vdda 0 {vdd}
vvccd vccd 0 {vccd}
vvref vref_src 0 {vref}
rvref vref_src vref 50
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 50
vvin vin_src 0 0
rvin vin_src vin 50

xsampler vin b9 b8 b7 b6 b5 bd top lsbtop vcm trk bst rtop rlsb vdda 0 albedo_sampler
xcdac top lsbtop b9 b8 b7 b6 b5 bd l4 l3 l2 l1 l0 lt t4 t3 t2 t1 t0 th 0 albedo_cdac
xdrv pg9 pg8 pg7 pg6 pg5 pgd ng9 ng8 ng7 ng6 ng5 ngd lb4 lb3 lb2 lb1 lb0 lbt tg4 tg3 tg2 tg1 tg0 tgh
+ b9 b8 b7 b6 b5 bd l4 l3 l2 l1 l0 lt t4 t3 t2 t1 t0 th vref 0 albedo_drv

* tracking from t = 0, boost after one and a half clocks, as in a conversion;
* msb drivers off, lsb plates low, trim code 16 and the half step grounded
vtrk ctrk 0 {vccd}
vbst cbst 0 pwl(0 0 {tbst} 0 {tbst+1n} {vccd})
vres cres 0 {vccd}
vlow low 0 0
vhigh high 0 {vccd}
xbtrk ctrk 0 0 vccd vccd trk sky130_fd_sc_hd__buf_2
xbbst cbst 0 0 vccd vccd bst sky130_fd_sc_hd__buf_2
xbrtop cres 0 0 vccd vccd rtop sky130_fd_sc_hd__buf_2
xbrlsb cres 0 0 vccd vccd rlsb sky130_fd_sc_hd__buf_2
xbpg high 0 0 vccd vccd pgall sky130_fd_sc_hd__buf_2
xbng low 0 0 vccd vccd ngall sky130_fd_sc_hd__buf_2
xblb high 0 0 vccd vccd lball sky130_fd_sc_hd__buf_2
xbt4 high 0 0 vccd vccd t4on sky130_fd_sc_hd__buf_2
xbtx low 0 0 vccd vccd toff sky130_fd_sc_hd__buf_2
vpg9 pgall pg9 0
vpg8 pgall pg8 0
vpg7 pgall pg7 0
vpg6 pgall pg6 0
vpg5 pgall pg5 0
vpgd pgall pgd 0
vng9 ngall ng9 0
vng8 ngall ng8 0
vng7 ngall ng7 0
vng6 ngall ng6 0
vng5 ngall ng5 0
vngd ngall ngd 0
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

* test currents into b9 and out of top once the boost has settled
itb9 b9 0 pwl(0 0 {ton} 0 {ton+1n} {itest})
itp 0 top pwl(0 0 {ton} 0 {ton+1n} {itop})

.control
set num_threads=1
save vin b9 top vcm
let time1 = ton - 0.05*period
let time2 = tstop
let step = 0
repeat 7
  let level = vref*step/6
  alter vvin dc = $&level
  tran 0.1n $&tstop
  foreach node vin b9 top vcm
    meas tran early_$node find v($node) at=$&time1 > /dev/null
    meas tran late_$node find v($node) at=$&time2 > /dev/null
  end
  let ron = ((late_vin - late_b9) - (early_vin - early_b9))/itest
  echo "sampler_level_$&step = $&level"
  echo "ron_branch_$&step = $&ron"
  if step = 3
    let ron_top = ((late_top - late_vcm) - (early_top - early_vcm))/itop
    echo "ron_top = $&ron_top"
  end
  destroy all
  let step = step + 1
end
.endc
