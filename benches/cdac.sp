albedo split dac: trim search and carry steps of the drawn dac with its drivers
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/albedo_cdac.spice
.include ../build/xschem/albedo_drv.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vccd=vdd vref=1.5 vcm=0.75
.include cdac_frame.spice

.control
set num_threads=1
option reltol=1e-5
save top lsbtop

* one weighing a trim code, half step floating; top read 1 ns before the
* step and 1 ns before the end
set grid = 0.1n
let rises = vector(32)
let code = 0
dowhile code < 32
  alterparam mode=0
  alterparam trim=$&code
  reset
  tran $grid 240n
  linearize top
  let rises[code] = top[2390] - top[1390]
  let code = code + 1
end

* trim search on those weighings: a bit from the msb is kept if top rose
let found = 0
let bit = 16
dowhile bit >= 1
  let trial = found + bit
  if rises[trial] > 0
    let found = trial
  end
  if bit = 16
    let trial8 = found + 8
  end
  let bit = bit/2
end
* the next tran opens a new plot, so the search keeps its results as strings
set found = "$&found"
set trial8 = "$&trial8"

* carry run at the code found, half step grounded; top read 1 ns before the
* end of each code
alterparam mode=1
alterparam trim=$found
reset
let tstop = 140n + 96*40n
tran $grid $&tstop
linearize top lsbtop
let count = 95
let held = vector(count)
let index = 0
dowhile index < count
  let held[index] = top[(140 + (index + 1)*40 - 1)*10]
  let index = index + 1
end
source $ROOT/benches/carry_errors.ngs

* the weighing's error is -31/32 of its rise, with the half step floating
let weigh_errors = -31/32*rises/lsb
let weigh16_err_lsb = weigh_errors[16]
let trim_step_lsb = (weigh_errors[$trial8] - weigh_errors[16])/($trial8 - 16)
let steps = vector(31)
let code = 1
dowhile code < 32
  let steps[code - 1] = weigh_errors[code] - weigh_errors[code - 1]
  let step = steps[code - 1]
  echo "trim_step_lsb_$&code = $&step"
  let code = code + 1
end
let trim_step_mean_lsb = mean(steps)
let trim_step_min_lsb = vecmin(steps)
let trim_step_max_lsb = vecmax(steps)
let trim_step_dev_lsb = vecmax(abs(steps - trim_step_mean_lsb))

* each step against the mean of its two neighbours, which cancels the smooth
* taper of the steps as trim loads lsbtop and leaves what the bank fails to add
let jumps = vector(29)
let code = 0
dowhile code < 29
  let jumps[code] = steps[code + 1] - (steps[code] + steps[code + 2])/2
  let code = code + 1
end
let trim_step_jump_lsb = vecmax(abs(jumps))

let lsb_uv = lsb*1e6
let top_min_v = vecmin(top)
let top_max_v = vecmax(top)
let lsbtop_min_v = vecmin(lsbtop)
let lsbtop_max_v = vecmax(lsbtop)
echo "trim_code = $found"
echo "worst_err_lsb = $&worst_err_lsb"
echo "max_err_lsb = $&max_err_lsb"
echo "min_err_lsb = $&min_err_lsb"
echo "weigh16_err_lsb = $&weigh16_err_lsb"
echo "trim_step_lsb = $&trim_step_lsb"
echo "trim_step_mean_lsb = $&trim_step_mean_lsb"
echo "trim_step_min_lsb = $&trim_step_min_lsb"
echo "trim_step_max_lsb = $&trim_step_max_lsb"
echo "trim_step_dev_lsb = $&trim_step_dev_lsb"
echo "trim_step_jump_lsb = $&trim_step_jump_lsb"
echo "lsb_uv = $&lsb_uv"
echo "top_min_v = $&top_min_v"
echo "top_max_v = $&top_max_v"
echo "lsbtop_min_v = $&lsbtop_min_v"
echo "lsbtop_max_v = $&lsbtop_max_v"
.endc
.end
