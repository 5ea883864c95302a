* figures.ctl: the ac figures of the Definitions, with the calibration's code and cal_ok
.include band.ctl
let fig_s11 = db(2*(v(in_p) - v(in_n)) - 1)
let fig_fc = band_fc
let fig_lo = 0.85*band_fc
let fig_hi = 1.15*band_fc
meas ac fig_s21_fc find band_db at=$&fig_fc
meas ac fig_s21_lo find band_db at=$&fig_lo
meas ac fig_s21_hi find band_db at=$&fig_hi
meas ac fig_s11_fc find fig_s11 at=$&fig_fc
* worst |Sdd11| over 0.7 to 0.85 fc and 1.15 to 1.3 fc, the interpolated ends counted
let fig_ends = vector(4)
let fig_ends[0] = 0.7*band_fc
let fig_ends[1] = 0.85*band_fc
let fig_ends[2] = 1.15*band_fc
let fig_ends[3] = 1.3*band_fc
let fig_at = fig_ends[0]
let fig_to = fig_ends[1]
meas ac fig_pass_lo max fig_s11 from=$&fig_at to=$&fig_to
let fig_at = fig_ends[2]
let fig_to = fig_ends[3]
meas ac fig_pass_hi max fig_s11 from=$&fig_at to=$&fig_to
let fig_pass = fig_pass_lo
if fig_pass_hi gt fig_pass
  let fig_pass = fig_pass_hi
end
let fig_k = 0
while fig_k lt 4
  let fig_at = fig_ends[fig_k]
  meas ac fig_end find fig_s11 at=$&fig_at
  if fig_end gt fig_pass
    let fig_pass = fig_end
  end
  let fig_k = fig_k + 1
end
* the worse of |Sdd21| at the sweep's ends, 4 and 14 GHz
let fig_edge = band_db[0]
if band_db[band_n - 1] lt fig_edge
  let fig_edge = band_db[band_n - 1]
end
let abs_lo = fig_lo
let abs_hi = fig_hi
.include absorption.ctl
let fc_ghz = band_fc/1e9
echo "fc_ghz = $&fc_ghz"
echo "s21_fc_db = $&fig_s21_fc"
echo "s21_lo_db = $&fig_s21_lo"
echo "s21_hi_db = $&fig_s21_hi"
echo "bands10 = $&band_bands"
echo "stop10_pct = $&band_stop"
echo "worst_stop_db = $&band_worst"
echo "s11_pass_db = $&fig_pass"
echo "s11_stop_db = $&fig_s11_fc"
echo "s21_edge_db = $&fig_edge"
echo "a_mhz = $&abs_a"
echo "code = $cal_code"
echo "cal_ok = $cal_ok"
echo "cal_a_mhz = $cal_a"
