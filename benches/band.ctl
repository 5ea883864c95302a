* band.ctl: the -10 dB band of |Sdd21| between 5 and 11.5 GHz
* Sdd21 is 2 (v(out_p) - v(out_n)) with the balanced source of 1 V in all. Values between
* samples are interpolated linearly in dB, as sizer/acfig.tcl does. The control language
* takes milliseconds a statement, so the sweep is worked on as whole vectors.
* ngspice goes on after an error, so a plot without frequency leaves band_n at 0.
let band_n = 0
let band_n = length(frequency)
if band_n lt 3
  echo "error: no AC sweep in the current plot"
  quit 1
end
let band_f = real(frequency)
let band_db = db(2*(v(out_p) - v(out_n)))
let band_low = 5e9
let band_high = 11.5e9
if band_f[0] gt band_low or band_f[band_n - 1] lt band_high
  echo "error: the sweep does not hold the search window of 5 to 11.5 GHz"
  quit 1
end
let band_h = band_f[1] - band_f[0]
if abs((band_f[band_n - 1] - band_f[0])/(band_n - 1) - band_h) gt 1e-6*band_h
  echo "error: the sweep is not linear"
  quit 1
end

* ja: the first sample past the window's start; jb: the last before its end
let band_ja = floor((band_low - band_f[0])/band_h) + 1
let band_jb = ceil((band_high - band_f[0])/band_h) - 1
let band_start_v = band_db[band_ja - 1] + (band_db[band_ja] - band_db[band_ja - 1])*(band_low - band_f[band_ja - 1])/band_h
let band_end_v = band_db[band_jb] + (band_db[band_jb + 1] - band_db[band_jb])*(band_high - band_f[band_jb])/band_h
let band_inside = band_db[band_ja, band_jb]
let band_least_v = vecmin(band_inside)
if band_start_v le band_least_v or band_end_v lt band_least_v
  echo "error: the minimum of |Sdd21| lies at the edge of the search window"
  quit 1
end
if band_start_v lt -10 or band_end_v lt -10
  echo "error: a -10 dB band of |Sdd21| reaches the edge of the search window"
  quit 1
end

* bands: falls below -10 dB, the first sample's counted from the window's start
let band_above = band_inside ge -10
let band_m = length(band_above)
let band_falls = (band_above[0, band_m - 2] - band_above[1, band_m - 1]) gt 0
let band_bands = mean(band_falls)*(band_m - 1) + 1 - band_above[0]
if band_bands gt 0
  meas ac band_first when band_db=-10 cross=1 from=$&band_low to=$&band_high
  meas ac band_last when band_db=-10 cross=last from=$&band_low to=$&band_high
  let band_fc = sqrt(band_first*band_last)
  let band_stop = 100*(band_last - band_first)/band_fc
  meas ac band_worst_in max band_db from=$&band_first to=$&band_last
  let band_worst = band_worst_in
  if band_worst lt -10
    let band_worst = -10
  end
else
  meas ac band_least min_at band_db from=$&band_low to=$&band_high
  let band_fc = band_least
  let band_stop = 0
  let band_worst = band_least_v
end
if 0.7*band_fc lt band_f[0] or 1.3*band_fc gt band_f[band_n - 1]
  echo "error: 0.7 fc or 1.3 fc lies outside the sweep"
  quit 1
end
