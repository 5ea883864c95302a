* standin.inc: the stand-in reference of each pair cell until the bias cell exists
* I = step (code + n0) g(T), with g(T) = T/R(T) of a weak-inversion beta multiplier with
* 70 % of its resistance in rhigh and 30 % in rppd, 1 at 27 C. The law has no supply term
* and no mismatch, so the stand-in is kinder to the window than the bias cell.
.param a_cal = 497.5737 trim_step = 174.942n trim_n0 = 12.7371
.func gref(t) {((t + 273.15)/300.15)/(0.7*(1 - 2300e-6*(t - 27)) + 0.3*(1 + 170e-6*(t - 27)))}
BIREFA IREF_A 0 I = {trim_step*(code + trim_n0)}*gref(temper)
BIREFB IREF_B 0 I = {trim_step*(code + trim_n0)}*gref(temper)
