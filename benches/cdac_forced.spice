* carry runs of the drawn dac with its drivers, the trim forced to each code
* around the search's result and the half step grounded; each run's errors
* follow its forced_trim line; each code is held 20 ns, half the cdac bench's
* slot and still many times the settling of top

.control
set num_threads=1
save top
set grid = 0.1n
let tstop = 140n + 96*20n
alterparam mode=1
alterparam tper=20n
foreach forced 14 15 16 17
  alterparam trim=$forced
  reset
  tran $grid $&tstop
  linearize top
  let count = 95
  let held = vector(count)
  let index = 0
  dowhile index < count
    let held[index] = top[(140 + (index + 1)*20 - 1)*10]
    let index = index + 1
  end
  echo "forced_trim = $forced"
  source $ROOT/benches/carry_errors.ngs
  echo "worst_err_lsb = $&worst_err_lsb"
end
.endc
