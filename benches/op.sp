notch op: calibration on the absorption, then the operating point at the run's own point

.param ports = 50
.include $ROOT/benches/block.inc
XDUT IN_P IN_N OUT_P OUT_N IREF_A IREF_B VDD 0 notch

.include $ROOT/benches/twins.inc

.control
pre_set num_threads=1
.include $ROOT/benches/calibrate.ctl
op
let idd_ma = -i(vdd)*1e3
echo "idd_ma = $&idd_ma"
echo "code = $cal_code"
echo "cal_ok = $cal_ok"
let head_a_mp1_mv = (v(vd) - v(atp) - abs(@n.xap1.nsg13_lv_pmos[vdss]))*1e3
let head_a_mp2_mv = (v(vd) - v(atn) - abs(@n.xap2.nsg13_lv_pmos[vdss]))*1e3
let head_a_mn1_mv = (v(atp) - v(ats) - @n.xan1.nsg13_lv_nmos[vdss])*1e3
let head_a_mn2_mv = (v(atn) - v(ats) - @n.xan2.nsg13_lv_nmos[vdss])*1e3
let head_a_mt_mv = (v(ats) - @n.xat.nsg13_lv_nmos[vdss])*1e3
let head_a_mrn_mv = (v(abi) - v(atr) - @n.xarn.nsg13_lv_nmos[vdss])*1e3
let head_a_mrt_mv = (v(atr) - @n.xart.nsg13_lv_nmos[vdss])*1e3
let head_a_mrr_mv = (v(vd) - v(arf) - abs(@n.xarr.nsg13_lv_pmos[vdss]))*1e3
let head_a_mrf_mv = (v(vd) - v(abi) - abs(@n.xarf.nsg13_lv_pmos[vdss]))*1e3
print head_a_mp1_mv head_a_mp2_mv head_a_mn1_mv head_a_mn2_mv head_a_mt_mv head_a_mrn_mv head_a_mrt_mv head_a_mrr_mv head_a_mrf_mv
let head_b_mp1_mv = (v(vd) - v(btp) - abs(@n.xbp1.nsg13_lv_pmos[vdss]))*1e3
let head_b_mp2_mv = (v(vd) - v(btn) - abs(@n.xbp2.nsg13_lv_pmos[vdss]))*1e3
let head_b_mn1_mv = (v(btp) - v(bts) - @n.xbn1.nsg13_lv_nmos[vdss])*1e3
let head_b_mn2_mv = (v(btn) - v(bts) - @n.xbn2.nsg13_lv_nmos[vdss])*1e3
let head_b_mt_mv = (v(bts) - @n.xbt.nsg13_lv_nmos[vdss])*1e3
let head_b_mrn_mv = (v(bbi) - v(btr) - @n.xbrn.nsg13_lv_nmos[vdss])*1e3
let head_b_mrt_mv = (v(btr) - @n.xbrt.nsg13_lv_nmos[vdss])*1e3
let head_b_mrr_mv = (v(vd) - v(brf) - abs(@n.xbrr.nsg13_lv_pmos[vdss]))*1e3
let head_b_mrf_mv = (v(vd) - v(bbi) - abs(@n.xbrf.nsg13_lv_pmos[vdss]))*1e3
print head_b_mp1_mv head_b_mp2_mv head_b_mn1_mv head_b_mn2_mv head_b_mt_mv head_b_mrn_mv head_b_mrt_mv head_b_mrr_mv head_b_mrf_mv
.endc
.end
