albedo comparator decisions, power and bit-cycle residue
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/albedo_bias.spice
.include ../build/xschem/albedo_preamp1.spice
.include ../build/xschem/albedo_preamp2.spice
.include ../build/xschem/albedo_latch.spice
.include ../build/xschem/albedo_cdac.spice
.include ../spice/albedo_cmp.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param tclk=62.5n
.include top_lsb.spice
.csparam vccd_level={vccd}

* supplies and vcm, the kit buffers on their own vccd
vsupply vdda 0 {vdd}
vdigital vccd 0 {vccd}
vcm vcm_source 0 0.75
rcm vcm_source inn 50

* top node over two conversions of 16 clocks, in lsb at top
* the first holds +-0.5 lsb after steps of 100 and 512 lsb, and the second
* steps from +100 to +1 lsb at 21.5 t with the latch clock stopped.
vtop_lsb top_lsb 0 pwl(0 0
+ {4.5*tclk} 0 {4.5*tclk+1n} 0.5
+ {5.5*tclk} 0.5 {5.5*tclk+1n} -0.5
+ {6.5*tclk} -0.5 {6.5*tclk+1n} 100
+ {7.5*tclk} 100 {7.5*tclk+1n} -0.5
+ {8.5*tclk} -0.5 {8.5*tclk+1n} -100
+ {9.5*tclk} -100 {9.5*tclk+1n} 0.5
+ {10.5*tclk} 0.5 {10.5*tclk+1n} 512
+ {11.5*tclk} 512 {11.5*tclk+1n} -0.5
+ {12.5*tclk} -0.5 {12.5*tclk+1n} -512
+ {13.5*tclk} -512 {13.5*tclk+1n} 0.5
+ {14.5*tclk} 0.5 {14.5*tclk+1n} -0.5
+ {15.5*tclk} -0.5 {15.5*tclk+1n} 0
+ {20.5*tclk} 0 {20.5*tclk+1n} 100
+ {21.5*tclk} 100 {21.5*tclk+1n} 1)

* a conversion's residues near one end of the range: six overdriven
* decisions of one sign, then +1, -0.5, +0.5 and -0.25 lsb; the second
* conversion holds zero before and after the overdriven cycles
vsequence_lsb sequence_lsb 0 pwl(0 0
+ {4.5*tclk} 0 {4.5*tclk+1n} 505
+ {5.5*tclk} 505 {5.5*tclk+1n} 249
+ {6.5*tclk} 249 {6.5*tclk+1n} 121
+ {7.5*tclk} 121 {7.5*tclk+1n} 57
+ {8.5*tclk} 57 {8.5*tclk+1n} 25
+ {9.5*tclk} 25 {9.5*tclk+1n} 9
+ {10.5*tclk} 9 {10.5*tclk+1n} 1
+ {11.5*tclk} 1 {11.5*tclk+1n} -0.5
+ {12.5*tclk} -0.5 {12.5*tclk+1n} 0.5
+ {13.5*tclk} 0.5 {13.5*tclk+1n} -0.25
+ {14.5*tclk} -0.25 {14.5*tclk+1n} 0
+ {22.5*tclk} 0 {22.5*tclk+1n} 505
+ {23.5*tclk} 505 {23.5*tclk+1n} 249
+ {24.5*tclk} 249 {24.5*tclk+1n} 121
+ {25.5*tclk} 121 {25.5*tclk+1n} 57
+ {26.5*tclk} 57 {26.5*tclk+1n} 25
+ {27.5*tclk} 25 {27.5*tclk+1n} 9
+ {28.5*tclk} 9 {28.5*tclk+1n} 0)
vsequence sequence 0 0
vlsb_scale lsb_scale 0 {1.5/1024}
btop top_source 0 v = 0.75 + (v(top_lsb)*(1 - v(sequence)) + v(sequence_lsb)*v(sequence))*v(lsb_scale)
vsearch search_step 0 pwl(0 0 {4.5*tclk} 0 {4.5*tclk+1n} 1)
vtrial trial 0 0
btrial top_node top_source v = v(trial)*v(search_step)
rtop top_node inp 50
ctop inp 0 6.7p

* oos and the latch clock through kit buffers
voos oos_source 0 pwl(0 {vccd} {3.5*tclk} {vccd} {3.5*tclk+1n} 0
+ {15.5*tclk} 0 {15.5*tclk+1n} {vccd} {19.5*tclk} {vccd} {19.5*tclk+1n} 0)
vclk1 clk_first 0 pulse(0 {vccd} {5*tclk} 1n 1n {0.5*tclk-1n} {tclk} 10)
vclk2 clk_second clk_first pulse(0 {vccd} {21*tclk} 1n 1n {0.5*tclk-1n} {tclk} 1)
vclk3 clk_third 0 pulse(0 {vccd} {22*tclk} 1n 1n {0.5*tclk-1n} {tclk} 9)
bclk clk_source 0 v = v(clk_second) + v(clk_third)*v(sequence)
xoos oos_source 0 0 vccd vccd oos sky130_fd_sc_hd__buf_2
xclk clk_source 0 0 vccd vccd clk sky130_fd_sc_hd__buf_2

* comparator controls as the converter drives them: bias on, enabled, and
* the 1 ms/s current unless the fast run raises cmp_fast
vbias_pd bias_pd_source 0 0
vcmp_en cmp_en_source 0 {vccd}
vcmp_fast cmp_fast_source 0 0
xbias_pd bias_pd_source 0 0 vccd vccd bias_pd sky130_fd_sc_hd__buf_2
xcmp_en cmp_en_source 0 0 vccd vccd cmp_en sky130_fd_sc_hd__buf_2
xcmp_fast cmp_fast_source 0 0 vccd vccd cmp_fast sky130_fd_sc_hd__buf_2
xcmp inp inn oos clk bias_pd cmp_en cmp_fast dcmp vdda 0 albedo_cmp
cload dcmp 0 5f

* latch alone, fired once from a small input at its pins
* each pin sees the second preamplifier's 67 kohm load and 10 ff drain
* load behind its 130 ff storage capacitor, as in the converter. 100 meg
* stands in for the storage reset and sets the dc level (40 us, against a
* 20 ns window). Its own supply keeps it out of power_uw.
vsupply_alone vdda_alone 0 {vdd}
xbias_alone bias_pd vbn_alone vcmi_alone vdda_alone 0 albedo_bias
vsmall small 0 1e-4
bsmallp small_p 0 v = v(vcmi_alone) + v(small)/2
bsmalln small_n 0 v = v(vcmi_alone) - v(small)/2
rdrainp small_p drain_p 67k
rdrainn small_n drain_n 67k
cdrainp drain_p 0 10f
cdrainn drain_n 0 10f
cstorep drain_p alone_p 130f
cstoren drain_n alone_n 130f
rholdp small_p alone_p 100meg
rholdn small_n alone_n 100meg
cwirep alone_p 0 5f
cwiren alone_n 0 5f
vclk_alone clk_alone_source 0 pwl(0 0 20n 0 21n {vccd})
xclk_alone clk_alone_source 0 0 vccd vccd clk_alone sky130_fd_sc_hd__buf_2
xalone alone_p alone_n clk_alone vbn_alone cmp_en cmp_fast dcmp_alone vdda_alone 0 albedo_latch
cload_alone dcmp_alone 0 5f

.control
set num_threads=1
let lsb_value = $lsb_top*1e-6
set lsb = $&lsb_value
alter vlsb_scale dc = $lsb
save dcmp clk vdda xcmp.latp xcmp.latn vsupply#branch
tran 0.05n 2000n
let t = 62.5n
let vdd_now = v(vdda)[0]

* power over the first conversion
meas tran supply_current avg i(vsupply) from=0 to=1000n
let power_uw = -1e6*supply_current*vdd_now

* small-signal gain from the first half-lsb step, before any overdrive
let latch_in = v(xcmp.latp) - v(xcmp.latn)
meas tran stored_zero find latch_in at={4.45*62.5n}
meas tran half_step find latch_in at={5*62.5n - 2n}
let small_gain = (half_step - stored_zero)/(0.5*$lsb)

* decisions, read just before the next rising edge
let expected = vector(11)
compose expected values 1 0 1 0 0 1 1 0 0 1 1
let passed = 0
let index = 0
while index < 11
  let edge = 5 + index
  if index eq 10
    let edge = 21
  end
  let sample_time = (edge + 0.95)*t
  meas tran level find v(dcmp) at=sample_time
  let decision = level/vdd_now gt 0.5
  if decision eq expected[index]
    let passed = passed + 1
  end
  let index = index + 1
end
let failed = 11 - passed

* residue: latch input against its final value after the +100 to +1 lsb
* step, in lsb at the input, half a 16 mhz clock less 2 ns after the step;
* tau from the tail of the settling, between 2 and 0.25 lsb
let latch_in = v(xcmp.latp) - v(xcmp.latn)
meas tran latch_zero find latch_in at={20.45*62.5n}
meas tran latch_final find latch_in at={31.9*62.5n}
let one_lsb = abs(latch_final - latch_zero)
let residue_error = abs(latch_in - latch_final)/one_lsb
meas tran residue_end when residue_error=0.25 cross=last from={21.5*62.5n} to={31.9*62.5n}
let residue_ns = 1e9*(residue_end - 21.5*t)
let chain_gain = (latch_final - latch_zero)/$lsb
meas tran residue_late find residue_error at={21.5*62.5n + 29.25n}
meas tran tail_start when residue_error=2 cross=last from={21.5*62.5n} to={31.9*62.5n}
let tau_value = 1e9*(residue_end - tail_start)/ln(8)

* latch delay of a -0.5 lsb decision
meas tran clock_edge when v(clk)=0.9 rise=2
meas tran output_edge when v(dcmp)=0.9 fall=1 from={6*62.5n}
let decide_ns = 1e9*(output_edge - clock_edge)

set power = $&power_uw
set passed_count = $&passed
set failed_count = $&failed
set residue = $&residue_ns
set gain = $&chain_gain
set decide = $&decide_ns
set residue_lsb = $&residue_late
set tau = $&tau_value
set gain_small = $&small_gain
destroy all

* fast mode: the same conversions with cmp_fast high, read half a 32 mhz
* clock less 2 ns after the step
alter vcmp_fast dc = $&vccd_level
save vdda vsupply#branch xcmp.latp xcmp.latn
let stop = 21.5*62.5n + 200n
tran 0.05n $&stop
meas tran supply_fast avg i(vsupply) from=0 to=1000n
let power_fast_uw = -1e6*supply_fast*v(vdda)[0]
let latch_in = v(xcmp.latp) - v(xcmp.latn)
meas tran fast_zero find latch_in at={20.45*62.5n}
meas tran fast_final find latch_in at={21.5*62.5n + 190n}
let one_lsb = abs(fast_final - fast_zero)
let residue_error = abs(latch_in - fast_final)/one_lsb
meas tran fast_late find residue_error at={21.5*62.5n + 13.6n}
meas tran fast_end when residue_error=0.25 cross=last from={21.5*62.5n} to={21.5*62.5n + 190n}
meas tran fast_start when residue_error=2 cross=last from={21.5*62.5n} to={21.5*62.5n + 190n}
let tau_fast_value = 1e9*(fast_end - fast_start)/ln(8)
let fast_gain = (fast_final - fast_zero)/$lsb
set power_fast = $&power_fast_uw
set residue_fast_lsb = $&fast_late
set tau_fast = $&tau_fast_value
set gain_fast = $&fast_gain
alter vcmp_fast dc = 0
destroy all

* latch decision time from +0.1 and -0.1 mv at its pins, the worse of the two
save clk_alone vdda_alone xalone.op xalone.on
set latch_worst = 0
foreach small_value 1e-4 -1e-4
  alter vsmall dc = $small_value
  tran 0.01n 45n
  let half = v(vdda_alone)[0]/2
  let separation = abs(v(xalone.op) - v(xalone.on))
  meas tran latch_clock when v(clk_alone)=half rise=1
  meas tran latch_apart when separation=half rise=1 from=latch_clock
  let latch_ns = 1e9*(latch_apart - latch_clock)
  if latch_ns gt $latch_worst
    set latch_worst = $&latch_ns
  end
  destroy all
end

* offset by binary search on the first decision, which sees +0.5 lsb plus
* the trial value, so the offset is the threshold plus 0.5 lsb.
save dcmp vdda
let bound = 3*$lsb
set low = -$&bound
set high = $&bound
let step = 0
while step < 12
  let trial_value = ($low + $high)/2
  set trial = $&trial_value
  alter vtrial dc = $trial
  tran 0.1n 340n
  let decision = v(dcmp)[length(v(dcmp)) - 1]/v(vdda)[length(v(vdda)) - 1]
  if decision gt 0.5
    set high = $trial
  else
    set low = $trial
  end
  destroy all
  let step = step + 1
end
let offset_lsb = ($low + $high)/2/$lsb + 0.5
alter vtrial dc = 0

* the residue sequence and its mirror: wrong decisions in the first
* conversion, and in the second the latch input at zero after the
* overdriven cycles against before them
alter vsequence dc = 1
save dcmp vdda xcmp.latp xcmp.latn
set sequence_passed = 0
set shift_worst = 0
foreach sign 1 -1
  let scale = $sign*$lsb
  alter vlsb_scale dc = $&scale
  tran 0.05n 1900n
  let t = 62.5n
  let vdd_now = v(vdda)[0]
  compose expected values 1 1 1 1 1 1 1 0 1 0
  if $sign lt 0
    let expected = 1 - expected
  end
  let index = 0
  while index < 10
    let sample_time = (5.95 + index)*t
    meas tran level find v(dcmp) at=sample_time
    let decision = level/vdd_now gt 0.5
    if decision eq expected[index]
      let passed_now = $sequence_passed + 1
      set sequence_passed = $&passed_now
    end
    let index = index + 1
  end
  let latch_in = v(xcmp.latp) - v(xcmp.latn)
  meas tran held_before find latch_in at={22*62.5n - 2n}
  meas tran held_after find latch_in at={30*62.5n - 2n}
  let shift_lsb = abs(held_after - held_before)/($gain_small*$lsb)
  if shift_lsb gt $shift_worst
    set shift_worst = $&shift_lsb
  end
  destroy all
end
alter vsequence dc = 0
alter vlsb_scale dc = $lsb
let sequence_failed = 20 - $sequence_passed

echo "power_uw = $power"
echo "offset_lsb = $&offset_lsb"
echo "decisions_passed = $passed_count"
echo "decisions_failed = $failed_count"
echo "residue_ns = $residue"
echo "residue_lsb = $residue_lsb"
echo "tau_ns = $tau"
echo "chain_gain = $gain"
echo "power_fast_uw = $power_fast"
echo "residue_fast_lsb = $residue_fast_lsb"
echo "tau_fast_ns = $tau_fast"
echo "chain_gain_fast = $gain_fast"
echo "decide_ns = $decide"
echo "latch_decide_ns = $latch_worst"
echo "sequence_failed = $&sequence_failed"
echo "overdrive_shift_lsb = $shift_worst"
.endc
.end
