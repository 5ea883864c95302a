* band.ctl: the -10 dB band of |Sdd21| between 5 and 11.5 GHz
* Sdd21 is 2 (v(out_p) - v(out_n)) with the balanced source of 1 V in all. Values between
* samples are interpolated linearly in dB, as sizer/acfig.tcl does.
* ngspice goes on after an error, so a plot without frequency leaves band_n at 0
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
* ja: the first sample past the window's start; jb: the last before its end
let band_ja = 0
while band_f[band_ja] le band_low
  let band_ja = band_ja + 1
end
let band_jb = band_n - 1
while band_f[band_jb] ge band_high
  let band_jb = band_jb - 1
end
* the points in order: the interpolated start, the samples inside, the interpolated end
let band_k = band_ja - 1
let band_bands = 0
let band_first = 0
let band_last = 0
let band_least = 0
let band_least_v = 1e9
let band_start_v = 0
let band_end_v = 0
let band_xp = 0
let band_vp = 0
while band_k le band_jb + 1
  if band_k = band_ja - 1
    let band_x = band_low
    let band_v = band_db[band_k] + (band_db[band_k + 1] - band_db[band_k])*(band_low - band_f[band_k])/(band_f[band_k + 1] - band_f[band_k])
    let band_start_v = band_v
  else
    if band_k = band_jb + 1
      let band_x = band_high
      let band_v = band_db[band_k - 1] + (band_db[band_k] - band_db[band_k - 1])*(band_high - band_f[band_k - 1])/(band_f[band_k] - band_f[band_k - 1])
      let band_end_v = band_v
    else
      let band_x = band_f[band_k]
      let band_v = band_db[band_k]
    end
  end
  if band_v lt band_least_v
    let band_least_v = band_v
    let band_least = band_x
  end
  if band_k gt band_ja - 1
    let band_above = band_v ge -10
    let band_above_p = band_vp ge -10
    if band_above ne band_above_p
      let band_cross = band_xp + (-10 - band_vp)*(band_x - band_xp)/(band_v - band_vp)
      if band_first = 0
        let band_first = band_cross
      end
      let band_last = band_cross
      if band_v lt -10
        let band_bands = band_bands + 1
      end
    end
  end
  let band_xp = band_x
  let band_vp = band_v
  let band_k = band_k + 1
end
if band_least = band_low or band_least = band_high
  echo "error: the minimum of |Sdd21| lies at the edge of the search window"
  quit 1
end
if band_start_v lt -10 or band_end_v lt -10
  echo "error: a -10 dB band of |Sdd21| reaches the edge of the search window"
  quit 1
end
if band_bands gt 0
  let band_fc = sqrt(band_first*band_last)
  let band_stop = 100*(band_last - band_first)/band_fc
  * the largest |Sdd21| between the outer crossings, the crossings counted
  let band_worst = -10
  let band_k = 0
  while band_k lt band_n
    if band_f[band_k] gt band_first and band_f[band_k] lt band_last and band_db[band_k] gt band_worst
      let band_worst = band_db[band_k]
    end
    let band_k = band_k + 1
  end
else
  let band_fc = band_least
  let band_stop = 0
  let band_worst = band_least_v
end
if 0.7*band_fc lt band_f[0] or 1.3*band_fc gt band_f[band_n - 1]
  echo "error: 0.7 fc or 1.3 fc lies outside the sweep"
  quit 1
end
