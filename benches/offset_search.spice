.param tclk=62.5n

vsupply vdda 0 {vdd}
vdigital vccd 0 {vccd}
vcm vcm_source 0 0.75
rcm vcm_source inn 50

* comparator and its clocks first, so that their mismatch draws do not move
* with the devices below
xoos oos_source 0 0 vccd vccd oos sky130_fd_sc_hd__buf_2
xclk clk_source 0 0 vccd vccd clk sky130_fd_sc_hd__buf_2
vbias_pd bias_pd_source 0 0
vcmp_en cmp_en_source 0 {vccd}
vcmp_fast cmp_fast_source 0 0
xbias_pd bias_pd_source 0 0 vccd vccd bias_pd sky130_fd_sc_hd__buf_2
xcmp_en cmp_en_source 0 0 vccd vccd cmp_en sky130_fd_sc_hd__buf_2
xcmp_fast cmp_fast_source 0 0 vccd vccd cmp_fast sky130_fd_sc_hd__buf_2
xcmp inp inn oos clk bias_pd cmp_en cmp_fast dcmp vdda 0 albedo_cmp
cload dcmp 0 5f

* top on the extracted dac with the sampler's top switch and lsbtop reset,
* the trim plates as in the first slot (t4 grounded, the others floating)
xdac inp lsbtop msb msb msb msb msb msb 0 0 0 0 0 0 0 t3 t2 t1 t0 th 0 albedo_cdac
rt3 t3 0 1e15
rt2 t2 0 1e15
rt1 t1 0 1e15
rt0 t0 0 1e15
rth th 0 1e15
xmtop inp rtop inn 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmlsb lsbtop rlsb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire inp 0 25f

* held search: top driven through 50 ohm, stepping by the trial value at 4.5 t
vstep step 0 pwl(0 0 {4.5*tclk} 0 {4.5*tclk+1n} 1)
vtrial trial 0 0
btop top_source 0 v = 0.75 + v(trial)*v(step)
rtop top_source inp 50

* slot search: rtop is opened, so top floats from the reset, and the msb
* plates step by the trial value on the weighing edge at 4 t
vstep_slot step_slot 0 pwl(0 0 {4*tclk} 0 {4*tclk+1n} 1)
vtrial_slot trial_slot 0 0
bplates msb 0 v = v(trial_slot)*v(step_slot)

* resets open at 0.5 t, three clocks before storage ends at 3.5 t; the latch
* fires at 5 t in the held search and at 4.5 t in the slot search
vreset reset_source 0 pwl(0 {vccd} {0.5*tclk} {vccd} {0.5*tclk+1n} 0)
voos oos_source 0 pwl(0 {vccd} {3.5*tclk} {vccd} {3.5*tclk+1n} 0)
vclk_held clk_held 0 pwl(0 0 {5*tclk} 0 {5*tclk+1n} {vccd})
vclk_slot clk_slot 0 pwl(0 0 {4.5*tclk} 0 {4.5*tclk+1n} {vccd})
vselect select 0 0
bclk clk_source 0 v = v(select) > 0.5 ? v(clk_slot) : v(clk_held)
xrtop reset_source 0 0 vccd vccd rtop sky130_fd_sc_hd__buf_2
xrlsb reset_source 0 0 vccd vccd rlsb sky130_fd_sc_hd__buf_2

.csparam tclk={tclk}
.csparam vref={vref}

.control
set num_threads=1

* one lsb at top: the msb plates step by 20 mV on the weighing edge with top
* floating, and top is read just before the latch fires
alter rtop = 1e15
alter vselect dc = 1
alter vtrial_slot dc = 0.02
save inp
let before = 4*tclk - 1n
let after = 4.5*tclk - 1n
tran 0.1n $&after
meas tran top_before find v(inp) at=$&before
meas tran top_after find v(inp) at=$&after
let top_attenuation = (top_after - top_before)/0.02
let lsb_top_uv = 1e6*vref/1024*top_attenuation
set top_attenuation = $&top_attenuation
set lsb_top = $&lsb_top_uv
echo "top_attenuation = $top_attenuation"
echo "lsb_top_uv = $lsb_top"
destroy all
alter rtop = 50
alter vselect dc = 0
alter vtrial_slot dc = 0
save dcmp vdda

* binary search over +-3 lsb at the input, one decision a run, held then slot
foreach search 0 1
  if $search eq 1
    alter rtop = 1e15
    alter vselect dc = 1
    alter vtrial dc = 0
  end
  set low = -3
  set high = 3
  let step = 0
  while step < 12
    let trial_lsb = ($low + $high)/2
    set trial = $&trial_lsb
    if $search eq 0
      let trial_value = trial_lsb*$lsb_top*1e-6
      alter vtrial dc = $&trial_value
    else
      let trial_value = trial_lsb*vref/1024
      alter vtrial_slot dc = $&trial_value
    end
    tran 0.5n 340n
    let decision = v(dcmp)[length(v(dcmp)) - 1]/v(vdda)[length(v(vdda)) - 1]
    if decision gt 0.5
      set high = $trial
    else
      set low = $trial
    end
    destroy all
    let step = step + 1
  end
  let found_lsb = ($low + $high)/2
  let found_uv = found_lsb*$lsb_top
  if $search eq 0
    set held_lsb = $&found_lsb
    set held_uv = $&found_uv
  else
    set slot_lsb = $&found_lsb
    set slot_uv = $&found_uv
  end
end

echo "offset_lsb = $held_lsb"
echo "offset_slot_lsb = $slot_lsb"
echo "offset_top_uv = $held_uv"
echo "offset_slot_top_uv = $slot_uv"
.endc
