* absorption.ctl: the stopband absorption a from abs_lo to abs_hi, in MHz
* Sdd11 is 2 (v(in_p) - v(in_n)) - 1. The ends are interpolated as sizer/acfig.tcl does.
let abs_n = 0
let abs_n = length(frequency)
if abs_n lt 3
  echo "error: no AC sweep in the current plot"
  quit 1
end
let abs_f = real(frequency)
let abs_p = 1 - mag(2*(v(out_p) - v(out_n)))^2 - mag(2*(v(in_p) - v(in_n)) - 1)^2
if abs_f[0] gt abs_lo or abs_f[abs_n - 1] lt abs_hi or abs_lo ge abs_hi
  echo "error: the absorption's span is not inside the sweep"
  quit 1
end
let abs_ja = 0
while abs_f[abs_ja] le abs_lo
  let abs_ja = abs_ja + 1
end
let abs_jb = abs_n - 1
while abs_f[abs_jb] ge abs_hi
  let abs_jb = abs_jb - 1
end
let abs_k = abs_ja - 1
let abs_sum = 0
let abs_start = 0
let abs_end = 0
let abs_xp = 0
let abs_vp = 0
while abs_k le abs_jb + 1
  if abs_k = abs_ja - 1
    let abs_x = abs_lo
    let abs_v = abs_p[abs_k] + (abs_p[abs_k + 1] - abs_p[abs_k])*(abs_lo - abs_f[abs_k])/(abs_f[abs_k + 1] - abs_f[abs_k])
    let abs_start = abs_v
  else
    if abs_k = abs_jb + 1
      let abs_x = abs_hi
      let abs_v = abs_p[abs_k - 1] + (abs_p[abs_k] - abs_p[abs_k - 1])*(abs_hi - abs_f[abs_k - 1])/(abs_f[abs_k] - abs_f[abs_k - 1])
      let abs_end = abs_v
    else
      let abs_x = abs_f[abs_k]
      let abs_v = abs_p[abs_k]
    end
  end
  if abs_k gt abs_ja - 1
    let abs_sum = abs_sum + 0.5*(abs_v + abs_vp)*(abs_x - abs_xp)
  end
  let abs_xp = abs_x
  let abs_vp = abs_v
  let abs_k = abs_k + 1
end
let abs_a = (abs_sum - 0.5*(abs_start + abs_end)*(abs_hi - abs_lo))/1e6
