* absorption.ctl: the stopband absorption a from abs_lo to abs_hi, in MHz
* Sdd11 is 2 (v(in_p) - v(in_n)) - 1. The ends are interpolated as sizer/acfig.tcl does,
* and the trapezoids are summed as whole vectors on the sweep's even grid.
let abs_n = 0
let abs_n = length(frequency)
if abs_n lt 3
  echo "error: no AC sweep in the current plot"
  quit 1
end
let abs_f = real(frequency)
let abs_p = 1 - mag(2*(v(out_p) - v(out_n)))^2 - mag(2*(v(in_p) - v(in_n)) - 1)^2
let abs_h = abs_f[1] - abs_f[0]
if abs_f[0] gt abs_lo or abs_f[abs_n - 1] lt abs_hi or abs_lo ge abs_hi
  echo "error: the absorption's span is not inside the sweep"
  quit 1
end
if abs((abs_f[abs_n - 1] - abs_f[0])/(abs_n - 1) - abs_h) gt 1e-6*abs_h
  echo "error: the sweep is not linear"
  quit 1
end
let abs_ja = floor((abs_lo - abs_f[0])/abs_h) + 1
let abs_jb = ceil((abs_hi - abs_f[0])/abs_h) - 1
if abs_jb lt abs_ja
  echo "error: the absorption's span holds no sample"
  quit 1
end
let abs_start = abs_p[abs_ja - 1] + (abs_p[abs_ja] - abs_p[abs_ja - 1])*(abs_lo - abs_f[abs_ja - 1])/abs_h
let abs_end = abs_p[abs_jb] + (abs_p[abs_jb + 1] - abs_p[abs_jb])*(abs_hi - abs_f[abs_jb])/abs_h
let abs_inside = abs_p[abs_ja, abs_jb]
let abs_sum = abs_h*(mean(abs_inside)*length(abs_inside) - 0.5*(abs_p[abs_ja] + abs_p[abs_jb]))
let abs_sum = abs_sum + 0.5*(abs_start + abs_p[abs_ja])*(abs_f[abs_ja] - abs_lo) + 0.5*(abs_p[abs_jb] + abs_end)*(abs_hi - abs_f[abs_jb])
let abs_a = (abs_sum - 0.5*(abs_start + abs_end)*(abs_hi - abs_lo))/1e6
