* large.ctl: on the current tone's transient, the large-signal headroom, the least Vds of
* a swinging device over the later window less its Vdsat at the operating point
* (tone_op.ctl), and the larger shift of a tank's mean common mode
let tone_h_a_mp1 = v(vdd) - v(xdut.ta_p) - $tone_sat_a_mp1
let tone_h_a_mp2 = v(vdd) - v(xdut.ta_n) - $tone_sat_a_mp2
let tone_h_a_mn1 = v(xdut.ta_p) - v(xdut.xpa.vtn) - $tone_sat_a_mn1
let tone_h_a_mn2 = v(xdut.ta_n) - v(xdut.xpa.vtn) - $tone_sat_a_mn2
let tone_h_a_mt = v(xdut.xpa.vtn) - $tone_sat_a_mt
let tone_h_b_mp1 = v(vdd) - v(xdut.tb_p) - $tone_sat_b_mp1
let tone_h_b_mp2 = v(vdd) - v(xdut.tb_n) - $tone_sat_b_mp2
let tone_h_b_mn1 = v(xdut.tb_p) - v(xdut.xpb.vtn) - $tone_sat_b_mn1
let tone_h_b_mn2 = v(xdut.tb_n) - v(xdut.xpb.vtn) - $tone_sat_b_mn2
let tone_h_b_mt = v(xdut.xpb.vtn) - $tone_sat_b_mt
meas tran tone_m1 min tone_h_a_mp1 from=$&tone_from2 to=32n
meas tran tone_m2 min tone_h_a_mp2 from=$&tone_from2 to=32n
meas tran tone_m3 min tone_h_a_mn1 from=$&tone_from2 to=32n
meas tran tone_m4 min tone_h_a_mn2 from=$&tone_from2 to=32n
meas tran tone_m5 min tone_h_a_mt from=$&tone_from2 to=32n
meas tran tone_m6 min tone_h_b_mp1 from=$&tone_from2 to=32n
meas tran tone_m7 min tone_h_b_mp2 from=$&tone_from2 to=32n
meas tran tone_m8 min tone_h_b_mn1 from=$&tone_from2 to=32n
meas tran tone_m9 min tone_h_b_mn2 from=$&tone_from2 to=32n
meas tran tone_m10 min tone_h_b_mt from=$&tone_from2 to=32n
let tone_head = vector(10)
let tone_head[0] = tone_m1
let tone_head[1] = tone_m2
let tone_head[2] = tone_m3
let tone_head[3] = tone_m4
let tone_head[4] = tone_m5
let tone_head[5] = tone_m6
let tone_head[6] = tone_m7
let tone_head[7] = tone_m8
let tone_head[8] = tone_m9
let tone_head[9] = tone_m10
let tone_head_mv = 1e3*minimum(tone_head)

* shift of each tank's mean common mode from the operating point, the larger
let tone_cm_a_t = (v(xdut.ta_p) + v(xdut.ta_n))/2
let tone_cm_b_t = (v(xdut.tb_p) + v(xdut.tb_n))/2
meas tran tone_avg_a avg tone_cm_a_t from=$&tone_from2 to=32n
meas tran tone_avg_b avg tone_cm_b_t from=$&tone_from2 to=32n
let tone_shift_a = 1e3*(tone_avg_a - $tone_cm_a)
let tone_shift_b = 1e3*(tone_avg_b - $tone_cm_b)
let tone_shift_mv = tone_shift_a
if abs(tone_shift_b) gt abs(tone_shift_a)
  let tone_shift_mv = tone_shift_b
end
echo "head_large_mv = $&tone_head_mv"
echo "vcm_shift_mv = $&tone_shift_mv"
