* envelope.ctl: the kick's envelope ratio of each tank, and the worse
* The kick is at 1 ns, so the window of 50 to 55 ns after it is 51 to 56 ns.
* ngspice goes on after an error, so a plot without time leaves env_n at 0
let env_n = 0
let env_n = length(time)
if env_n lt 2
  echo "error: no transient in the current plot"
  quit 1
end
let env_t = time
if env_t[env_n - 1] lt 56n
  echo "error: the transient ends before the envelope window does"
  quit 1
end
* Mismatch leaves a static difference between a tank's nodes, which is not ringing, so
* the difference before the kick is taken off first.
let env_va = v(xdut.ta_p) - v(xdut.ta_n)
let env_vb = v(xdut.tb_p) - v(xdut.tb_n)
meas tran env_rest_a avg env_va from=0 to=1n
meas tran env_rest_b avg env_vb from=0 to=1n
let env_da = abs(env_va - env_rest_a)
let env_db = abs(env_vb - env_rest_b)
meas tran env_peak_a max env_da from=1n to=51n
meas tran env_late_a max env_da from=51n to=56n
meas tran env_peak_b max env_db from=1n to=51n
meas tran env_late_b max env_db from=51n to=56n
if env_peak_a le 0 or env_peak_b le 0
  echo "error: a tank did not ring after the kick"
  quit 1
end
let env_ratio_a = env_late_a/env_peak_a
let env_ratio_b = env_late_b/env_peak_b
let env_ratio = env_ratio_a
if env_ratio_b gt env_ratio_a
  let env_ratio = env_ratio_b
end
echo "env_ratio_a = $&env_ratio_a"
echo "env_ratio_b = $&env_ratio_b"
echo "env_ratio = $&env_ratio"
