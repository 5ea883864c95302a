* tone_op.ctl: at the operating point, each swinging device's Vdsat from the twins and
* each tank's common mode, kept in variables for tone.ctl
op
let tone_v = abs(@n.xap1.nsg13_lv_pmos[vdss])
set tone_sat_a_mp1 = "$&tone_v"
let tone_v = abs(@n.xap2.nsg13_lv_pmos[vdss])
set tone_sat_a_mp2 = "$&tone_v"
let tone_v = @n.xan1.nsg13_lv_nmos[vdss]
set tone_sat_a_mn1 = "$&tone_v"
let tone_v = @n.xan2.nsg13_lv_nmos[vdss]
set tone_sat_a_mn2 = "$&tone_v"
let tone_v = @n.xat.nsg13_lv_nmos[vdss]
set tone_sat_a_mt = "$&tone_v"
let tone_v = abs(@n.xbp1.nsg13_lv_pmos[vdss])
set tone_sat_b_mp1 = "$&tone_v"
let tone_v = abs(@n.xbp2.nsg13_lv_pmos[vdss])
set tone_sat_b_mp2 = "$&tone_v"
let tone_v = @n.xbn1.nsg13_lv_nmos[vdss]
set tone_sat_b_mn1 = "$&tone_v"
let tone_v = @n.xbn2.nsg13_lv_nmos[vdss]
set tone_sat_b_mn2 = "$&tone_v"
let tone_v = @n.xbt.nsg13_lv_nmos[vdss]
set tone_sat_b_mt = "$&tone_v"
let tone_v = (v(xdut.ta_p) + v(xdut.ta_n))/2
set tone_cm_a = "$&tone_v"
let tone_v = (v(xdut.tb_p) + v(xdut.tb_n))/2
set tone_cm_b = "$&tone_v"
