albedo sampler testbench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/albedo_sampler.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* vdd (vdda), vccd, vref and vcm come from the corner
.param vfull={vref}
.param period=62.5n ttrk={10*period} cu=210f cbridge=256f clsb={37*cu} ctop=50f
.param itest=50u itop=15u
.csparam period={period} ttrk={ttrk} cu={cu} cbridge={cbridge} ctop={ctop}
.csparam vfull={vfull} itest={itest} itop={itop} supply={vccd}

xs vin b9 b8 b7 b6 b5 bd top lsbtop vcm trk bst rtop rlsb vdda vss albedo_sampler

* supplies and inputs through 50 ohm
vvdda vdda 0 {vdd}
vvccd vccd 0 {vccd}
vvss vss 0 0
vvcm vcmsource 0 {vcm}
rvcm vcmsource vcm 50

* input steps 13 clocks before each sampling instant, while the gates are open
vvin vinsource 0 pwl(0 0 {0.5*period} 0 {0.5*period+1n} {vfull}
+ {ttrk+6.5*period} {vfull} {ttrk+6.5*period+1n} 0)
rvin vinsource vin 50

* controller edges through kit buffers
vtrk trkc 0 pulse(0 {vccd} {ttrk} 1n 1n {4*period-1n} {16*period})
vbst bstc 0 pulse(0 {vccd} {ttrk+1.5*period} 1n 1n {2.5*period-1n} {16*period})
vres resc 0 pulse({vccd} 0 {ttrk+3.5*period} 1n 1n {12*period-1n} {16*period})
xbtrk trkc vss vss vccd vccd trk sky130_fd_sc_hd__buf_2
xbbst bstc vss vss vccd vccd bst sky130_fd_sc_hd__buf_2
xbtop resc vss vss vccd vccd rtop sky130_fd_sc_hd__buf_2
xblsb resc vss vss vccd vccd rlsb sky130_fd_sc_hd__buf_2

* msb plates, bridge, lsb side and comparator input
cb9 b9 top {16*cu}
cb8 b8 top {8*cu}
cb7 b7 top {4*cu}
cb6 b6 top {2*cu}
cb5 b5 top {cu}
cbd bd top {cu}
cbr top lsbtop {cbridge}
clsb lsbtop vss {clsb}
ctp top vss {ctop}

* test currents, switched on for the on-resistance runs
itb9 b9 vss pulse(0 0 {ttrk+2*period} 1n 1n {10*period} {16*period})
itp vss top pulse(0 0 {ttrk+2*period} 1n 1n {10*period} {16*period})

* plates left at 0 V by the previous conversion
.ic v(b9)=0 v(b8)=0 v(b7)=0 v(b6)=0 v(b5)=0 v(bd)=0

.control
set num_threads=1
option reltol=1e-5
save vin vcm top lsbtop b9 b8 b7 b6 b5 bd trk bst rtop rlsb vdda vss
+ xs.bstb xs.bsth xs.bsthx xs.bstl xs.bstlm xs.bstw xs.cb xs.ct xs.gcv xs.gg xs.gn xs.ng xs.trkb xs.trkl xs.trklm xs.trkn xs.trknx xs.trkw xs.z

* both 1.5 V steps, plates left at the other extreme
let tstop = ttrk + 21*period
tran 0.1n $&tstop
let lsb = vfull/1024
let cmsb = 32*cu
let worst = 0
foreach start 0 16
  let ts = ttrk + ($start + 3.5)*period
  foreach node b9 b8 b7 b6 b5 bd lsbtop top vin vcm
    meas tran at_$node find v($node) at=$&ts > /dev/null
  end
  let sampled = (cu*(16*at_b9 + 8*at_b8 + 4*at_b7 + 2*at_b6 + at_b5 + at_bd) + cbridge*at_lsbtop - (cmsb + cbridge + ctop)*at_top)/cmsb
  let final = at_vin - (cmsb + cbridge + ctop)*at_vcm/cmsb
  let err = abs(sampled - final)/lsb
  if err > worst
    let worst = err
  end
end
let settle_err_lsb = worst
let top_max_v = vecmax(v(top))
let top_min_v = vecmin(v(top))

* stress over a cycle at full scale, plates from 0 V
* the lists pair each device gate with its source and its drain
set gate = ( xs.ng xs.ng xs.ng xs.ng xs.ng xs.ng xs.ng xs.trkb xs.trkb xs.trkb xs.trkb xs.trkb xs.trkb xs.trkb rtop rtop rlsb rlsb trk trk trk trk xs.trklm xs.trklm xs.trklm trk xs.trkl xs.trkl trk xs.trkl xs.trkn xs.trkn xs.trkn bst bst bst bst xs.bstlm xs.bstlm xs.bstlm bst xs.bstl xs.bstl bst xs.bstl xs.bstb xs.bstb xs.bstb xs.ng xs.ng xs.bstb xs.bsth xs.bsth xs.gg xs.gg xs.trkl xs.trkl trk trk xs.trkl xs.trkl xs.ng vdda xs.gcv xs.gcv vdda vdda xs.z xs.z xs.bstw xs.bstw )
set other = ( b9 vin b8 b7 b6 b5 bd b9 vin b8 b7 b6 b5 bd vcm top vss lsbtop vss xs.trkb vdda xs.trklm vss xs.trkl vdda xs.trkn vss xs.trkn xs.trknx xs.trknx vss xs.trkw vdda vss xs.bstb vdda xs.bstlm vss xs.bstl vdda xs.bsth vss xs.bsth xs.bsthx xs.bsthx vss xs.bstw vdda vdda xs.ct xs.cb vss xs.cb xs.ct xs.ng vdda xs.gg xs.gn xs.gg xs.cb xs.gn xs.cb xs.trkw vin xs.cb xs.bstw xs.gcv xs.ct xs.gcv xs.z xs.cb )
let window = (time ge period) and (time le ttrk + 6.5*period)
let stress_max_v = 0
let k = 0
repeat 71
  let k = k + 1
  set node1 = $gate[$&k]
  set node2 = $other[$&k]
  let s = vecmax(abs(v($node1) - v($node2))*window)
  if s > stress_max_v
    let stress_max_v = s
    set stress_pair = "$node1 $node2"
  end
end
echo largest stress between $stress_pair

set settle_err_lsb = "$&settle_err_lsb"
set stress_max_v = "$&stress_max_v"
set top_max_v = "$&top_max_v"
set top_min_v = "$&top_min_v"

* boost at the end of tracking, input at full scale: after 100 us and after
* 1 us of tracking with the boost released, boosted one and a half clocks
* after the idle ends as the controller does, and after 100 us with the boost
* held high instead
* a 5 ns step over the idle gives the figures of a 1 ns step within 10 uV
setplot const
let hold = 2*period
let forever = 1
compose idles values 100u 1u 100u
compose held values 0 0 1
let overdrives = vector(3)
alter vvin pwl = [ 0 $&vfull 1 $&vfull ]
let index = 0
while index < 3
  let idle = idles[index]
  let tend = hold + idle + 4*period
  let tres = tend - period/2
  let width = tend - hold - 1n
  let tbst = hold + 1.5*period + (1 - held[index])*idle
  let boost_width = tend - tbst - 1n
  alter vtrk pulse = [ 0 $&supply $&hold 1n 1n $&width $&forever ]
  alter vbst pulse = [ 0 $&supply $&tbst 1n 1n $&boost_width $&forever ]
  alter vres pulse = [ $&supply 0 $&tres 1n 1n $&forever $&forever ]
  let tstop = tend + period
  tran 5n $&tstop
  let before_end = tend - 2n
  meas tran gate_end find v(xs.ng) at=$&before_end > /dev/null
  meas tran input_end find v(vin) at=$&before_end > /dev/null
  let overdrives[index] = gate_end - input_end
  let index = index + 1
end
let after_idle = overdrives[0]
let short_idle = overdrives[1]
let held_idle = overdrives[2]
let loss = 1e3*(short_idle - after_idle)
let held_loss = 1e3*(short_idle - held_idle)
set boost_after_idle_v = "$&after_idle"
set boost_short_idle_v = "$&short_idle"
set boost_held_idle_v = "$&held_idle"
set boost_idle_loss_mv = "$&loss"
set boost_held_loss_mv = "$&held_loss"

* on-resistance at each input level, boosted tracking
* the tracking phase moves to one clock from the start, to save time
let start = period
let ton = start + 2.5*period
let twidth = 10*period
let tperiod = 16*period
let ttrack = 4*period - 1n
let tboost = 2.5*period - 1n
let thold = 12*period - 1n
let tbst = start + 1.5*period
let tres = start + 3.5*period
alter vtrk pulse = [ 0 $&supply $&start 1n 1n $&ttrack $&tperiod ]
alter vbst pulse = [ 0 $&supply $&tbst 1n 1n $&tboost $&tperiod ]
alter vres pulse = [ $&supply 0 $&tres 1n 1n $&thold $&tperiod ]
alter itb9 pulse = [ 0 $&itest $&ton 1n 1n $&twidth $&tperiod ]
alter itp pulse = [ 0 $&itop $&ton 1n 1n $&twidth $&tperiod ]
let time1 = start + 2.45*period
let time2 = start + 3.45*period
set t1 = "$&time1"
set t2 = "$&time2"
set ronmax = 0
set ronmin = 1e9
set step = 0
repeat 31
  let level = 0.05*$step
  set level = "$&level"
  alter vvin pwl = [ 0 $level 1 $level ]
  tran 0.1n $t2
  foreach node vin b9 top vcm
    meas tran early_$node find v($node) at=$t1 > /dev/null
    meas tran late_$node find v($node) at=$t2 > /dev/null
  end
  let ron = ((late_vin - late_b9) - (early_vin - early_b9))/itest
  let offset = (late_top - late_vcm) - (early_top - early_vcm)
  let rseries = ron + offset/itop
  echo ron at vin $level: $&ron ohm, with the top switch $&rseries ohm
  if abs($level - 0) < 1e-3
    set ron_0v = "$&ron"
  end
  if abs($level - 0.75) < 1e-3
    set ron_0p75v = "$&ron"
    let offset = 1e3*offset
    set top_offset_mv = "$&offset"
  end
  if abs($level - 0.85) < 1e-3
    set ron_0p85v = "$&ron"
  end
  if abs($level - 0.95) < 1e-3
    set ron_0p95v = "$&ron"
  end
  if abs($level - 1.5) < 1e-3
    set ron_1p5v = "$&ron"
  end
  if rseries > $ronmax
    set ronmax = "$&rseries"
  end
  if rseries < $ronmin
    set ronmin = "$&rseries"
  end
  let next = $step + 1
  set step = "$&next"
end
let ron_delta_ohm = $ronmax - $ronmin

echo "ron_0v = $ron_0v"
echo "ron_0p75v = $ron_0p75v"
echo "ron_0p85v = $ron_0p85v"
echo "ron_0p95v = $ron_0p95v"
echo "ron_1p5v = $ron_1p5v"
echo "ron_delta_ohm = $&ron_delta_ohm"
echo "settle_err_lsb = $settle_err_lsb"
echo "top_offset_mv = $top_offset_mv"
echo "stress_max_v = $stress_max_v"
echo "top_max_v = $top_max_v"
echo "top_min_v = $top_min_v"
echo "boost_after_idle_v = $boost_after_idle_v"
echo "boost_short_idle_v = $boost_short_idle_v"
echo "boost_idle_loss_mv = $boost_idle_loss_mv"
echo "boost_held_idle_v = $boost_held_idle_v"
echo "boost_held_loss_mv = $boost_held_loss_mv"
.endc
.end
