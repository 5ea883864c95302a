pair operating point, headroom and gm, stand-in reference current
* The twins are bench copies of each cell device, held at the DUT's node voltages
* by E sources, because extracted device names are not the schematic's.

VDD VDD 0 {vdd}
XDUT TANK_P TANK_N IREF VDD 0 pair
LT TANK_P TANK_N 1.5n
RT TANK_P TANK_N 750

* stand-in constant-gm reference: 34.2 uA per side at -40 C, x2.5 at 125 C, drawn from IREF;
* it was 40 uA for the pair of 24 NMOS fingers, and follows the sizer's pair current at
* r = 0.78, which fell from 50.17 to 42.87 uA a side with the pair of 20
BREF IREF 0 I = 34.2u/6*pow(2.5, (temper+40)/165)

ETP TP 0 TANK_P 0 1
ETN TN 0 TANK_N 0 1
EGP GP 0 XDUT.GATE_P 0 1
EGN GN 0 XDUT.GATE_N 0 1
EBI BI 0 XDUT.BIAS 0 1
ETS TS 0 XDUT.VTN 0 1
ETR TR 0 XDUT.VTR 0 1
ERF RF 0 IREF 0 1
EVD VD 0 VDD 0 1

XTP1 TP TN VD VD sg13_lv_pmos w=48u l=0.13u ng=40
XTP2 TN TP VD VD sg13_lv_pmos w=48u l=0.13u ng=40
XTN1 TP GP TS 0 sg13_lv_nmos w=24u l=0.13u ng=20
XTN2 TN GN TS 0 sg13_lv_nmos w=24u l=0.13u ng=20
XTT TS TR 0 0 sg13_lv_nmos w=96u l=1u ng=24
XTRN BI BI TR 0 sg13_lv_nmos w=16.8u l=0.13u ng=14
XTRT TR TR 0 0 sg13_lv_nmos w=32u l=1u ng=8
XTRR RF RF VD VD sg13_lv_pmos w=32u l=0.3u ng=4
XTRF BI RF VD VD sg13_lv_pmos w=128u l=0.3u ng=16

* One finger of the NMOS pair in weak inversion, on the pair's source, for the gm/ID plateau
IWEAK 0 WG 20n
XTW WG WG TS 0 sg13_lv_nmos w=1.2u l=0.13u ng=1

.control
pre_set num_threads=1
op

let idd_ma = -i(vdd)*1e3
let itail_ua = @n.xtt.nsg13_lv_nmos[ids]*1e6
let iref_ua = @n.xtrr.nsg13_lv_pmos[ids]*1e6
let tail_ratio = itail_ua/iref_ua
let in1_ua = @n.xtn1.nsg13_lv_nmos[ids]*1e6
let in2_ua = @n.xtn2.nsg13_lv_nmos[ids]*1e6
let gm_n_ms = @n.xtn1.nsg13_lv_nmos[gm]*1e3
let gm_p_ms = @n.xtp1.nsg13_lv_pmos[gm]*1e3
let tank_v = v(tank_p)
let vtn_v = v(xdut.vtn)
let vtr_v = v(xdut.vtr)
let bias_v = v(xdut.bias)

let head_mp1_mv = (v(vdd)-v(tank_p)-abs(@n.xtp1.nsg13_lv_pmos[vdss]))*1e3
let head_mp2_mv = (v(vdd)-v(tank_n)-abs(@n.xtp2.nsg13_lv_pmos[vdss]))*1e3
let head_mn1_mv = (v(tank_p)-v(xdut.vtn)-@n.xtn1.nsg13_lv_nmos[vdss])*1e3
let head_mn2_mv = (v(tank_n)-v(xdut.vtn)-@n.xtn2.nsg13_lv_nmos[vdss])*1e3
let head_mt_mv = (v(xdut.vtn)-@n.xtt.nsg13_lv_nmos[vdss])*1e3
let head_mrn_mv = (v(xdut.bias)-v(xdut.vtr)-@n.xtrn.nsg13_lv_nmos[vdss])*1e3
let head_mrt_mv = (v(xdut.vtr)-@n.xtrt.nsg13_lv_nmos[vdss])*1e3
let head_mrr_mv = (v(vdd)-v(iref)-abs(@n.xtrr.nsg13_lv_pmos[vdss]))*1e3
let head_mrf_mv = (v(vdd)-v(xdut.bias)-abs(@n.xtrf.nsg13_lv_pmos[vdss]))*1e3

* gm/ID of the NMOS pair over its weak-inversion value; 2/(1 + sqrt(1 + 4 IC)) in the EKV model
let gm_id_n = @n.xtn1.nsg13_lv_nmos[gm]/@n.xtn1.nsg13_lv_nmos[ids]
let gm_id_weak = @n.xtw.nsg13_lv_nmos[gm]/@n.xtw.nsg13_lv_nmos[ids]
let gm_id_ratio = gm_id_n/gm_id_weak
let ic_n = ((2/gm_id_ratio - 1)^2 - 1)/4

print idd_ma itail_ua iref_ua tail_ratio in1_ua in2_ua gm_n_ms gm_p_ms tank_v vtn_v vtr_v bias_v
print head_mp1_mv head_mp2_mv head_mn1_mv head_mn2_mv head_mt_mv head_mrn_mv head_mrt_mv head_mrr_mv head_mrf_mv
print gm_id_n gm_id_weak gm_id_ratio ic_n
.endc
.end
