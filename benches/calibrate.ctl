* calibrate.ctl: the trim calibration of every block bench, against the parameter code
* reset reads the deck again and brings back the run's own temperature, supply and
* ports, so every step issues 27 C, 1.2 V and 50 ohm again (design review DR31).
* Vectors die with the plot that was current when they were made, so the search keeps
* its state in variables, to six digits.
op
let cal_v = v(cal_temp)
set cal_own_temp = "$&cal_v"
let cal_v = v(cal_supply)
set cal_own_supply = "$&cal_v"
let cal_v = v(cal_rport)
set cal_own_rport = "$&cal_v"
let cal_v = v(cal_target)
set cal_target = "$&cal_v"
set cal_code = 0
set cal_bit = 16
set cal_sweep = 1
set cal_a = 0
set cal_a_top = 0
set cal_a_zero = 0
set cal_fc = 0
repeat 6
  let cal_v = $cal_code + $cal_bit
  if $cal_sweep gt 5
    let cal_v = 0
  end
  set cal_trial = "$&cal_v"
  alterparam supply = 1.2
  alterparam rport = 50
  alterparam code = $cal_trial
  reset
  option temp = 27
  op
  let cal_v = v(cal_temp)
  set cal_ran_temp = "$&cal_v"
  let cal_v = v(cal_supply)
  set cal_ran_supply = "$&cal_v"
  let cal_v = v(cal_rport)
  set cal_ran_rport = "$&cal_v"
  let cal_v = v(cal_code)
  set cal_ran_code = "$&cal_v"
.include sweep.ctl
  if $cal_sweep = 1
.include band.ctl
    set cal_fc = "$&band_fc"
    * the later sweeps cover 0.85 to 1.15 fc only, on the first sweep's grid
    let cal_v = 4e9 + 10e6*floor((0.85*$cal_fc - 4e9)/10e6)
    set sweep_from = "$&cal_v"
    let cal_v = 4e9 + 10e6*ceil((1.15*$cal_fc - 4e9)/10e6)
    set sweep_to = "$&cal_v"
    let cal_v = (cal_v - $sweep_from)/10e6 + 1
    set sweep_points = "$&cal_v"
  end
  let abs_lo = 0.85*$cal_fc
  let abs_hi = 1.15*$cal_fc
.include absorption.ctl
  echo "calibration sweep $cal_sweep: code $cal_ran_code, temp $cal_ran_temp C, supply $cal_ran_supply V, ports $cal_ran_rport ohm, fc $cal_fc Hz, a $&abs_a MHz"
  if $cal_sweep le 5
    if abs_a ge $cal_target
      set cal_code = "$cal_trial"
      set cal_a = "$&abs_a"
    end
    if $cal_trial = 31
      set cal_a_top = "$&abs_a"
    end
    let cal_v = $cal_bit/2
    set cal_bit = "$&cal_v"
  else
    set cal_a_zero = "$&abs_a"
  end
  let cal_v = $cal_sweep + 1
  set cal_sweep = "$&cal_v"
end
unset sweep_points
set cal_ok = 1
if $cal_code = 31 and $cal_a_top gt $cal_target
  set cal_ok = 0
end
if $cal_code = 0
  set cal_a = "$cal_a_zero"
  if $cal_a_zero lt $cal_target
    set cal_ok = 0
  end
end
* back to the run's own point with the calibrated code
alterparam supply = $cal_own_supply
alterparam rport = $cal_own_rport
alterparam code = $cal_code
reset
op
let cal_v = v(cal_temp)
set cal_ran_temp = "$&cal_v"
let cal_v = v(cal_supply)
set cal_ran_supply = "$&cal_v"
let cal_v = v(cal_rport)
set cal_ran_rport = "$&cal_v"
let cal_v = v(cal_code)
set cal_ran_code = "$&cal_v"
echo "run point: code $cal_ran_code, temp $cal_ran_temp C, supply $cal_ran_supply V, ports $cal_ran_rport ohm"
if $cal_ran_temp ne $cal_own_temp or $cal_ran_supply ne $cal_own_supply or $cal_ran_rport ne $cal_own_rport or $cal_ran_code ne $cal_code
  echo "error: the run did not come back to its own point after calibration"
  quit 1
end
