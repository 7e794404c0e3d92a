.param tclk=62.5n

* top node steps from vcm by the trial value when the drivers engage (4.5 t)
vsupply vdda 0 {vdd}
vdigital vccd 0 {vccd}
vcm vcm_source 0 0.75
rcm vcm_source inn 50
vstep step 0 pwl(0 0 {4.5*tclk} 0 {4.5*tclk+1n} 1)
vtrial trial 0 0
btop top_source 0 v = 0.75 + v(trial)*v(step)
rtop top_source inp 50
ctop inp 0 6.7p

* storage ends at 3.5 t, the latch fires at 5 t
voos oos_source 0 pwl(0 {vccd} {3.5*tclk} {vccd} {3.5*tclk+1n} 0)
vclk clk_source 0 pwl(0 0 {5*tclk} 0 {5*tclk+1n} {vccd})
xoos oos_source 0 0 vccd vccd oos sky130_fd_sc_hd__buf_2
xclk clk_source 0 0 vccd vccd clk sky130_fd_sc_hd__buf_2

xcmp inp inn oos clk dcmp vdda 0 albedo_cmp
cload dcmp 0 5f

.control
set num_threads=1
save dcmp vdda

* binary search over +-3 lsb, one decision a run
let lsb = 1.5/1024
let bound = 3*lsb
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
let offset_lsb = ($low + $high)/2/(1.5/1024)
echo "offset_lsb = $&offset_lsb"
.endc
