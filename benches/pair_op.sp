pair operating point and headroom, stand-in reference current
* The twins are bench copies of each cell device, held at the DUT's node voltages
* by E sources, because extracted device names are not the schematic's.

VDD VDD 0 {vdd}
XDUT TANK_P TANK_N IREF VDD 0 pair
LT TANK_P TANK_N 1.5n
RT TANK_P TANK_N 750

* stand-in constant-gm reference: 40 uA per side at -40 C, x2.5 at 125 C, drawn from IREF
BREF IREF 0 I = 40u/6*pow(2.5, (temper+40)/165)

ETP TP 0 TANK_P 0 1
ETN TN 0 TANK_N 0 1
EGP GP 0 XDUT.GATE_P 0 1
EGN GN 0 XDUT.GATE_N 0 1
ERE RE 0 XDUT.REPLICA 0 1
EBI BI 0 XDUT.BIAS 0 1
ESE SE 0 XDUT.SENSE 0 1
ERF RF 0 IREF 0 1
EVD VD 0 VDD 0 1

XTP1 TP TN VD VD sg13_lv_pmos w=57.6u l=0.13u ng=48
XTP2 TN TP VD VD sg13_lv_pmos w=57.6u l=0.13u ng=48
XTN1 TP GP 0 0 sg13_lv_nmos w=28.8u l=0.13u ng=24
XTN2 TN GN 0 0 sg13_lv_nmos w=28.8u l=0.13u ng=24
XTRP RE RE VD VD sg13_lv_pmos w=9.6u l=0.13u ng=8
XTRN RE BI 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=4
XTRR RF RF VD VD sg13_lv_pmos w=9.6u l=0.13u ng=8
XTA SE RE VD VD sg13_lv_pmos w=4.8u l=0.13u ng=4
XTB BI RF VD VD sg13_lv_pmos w=4.8u l=0.13u ng=4
XTQ SE SE 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=2
XTK BI SE 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=2

.control
op

let vdd_v = v(vdd)
let idd_ma = -i(vdd)*1e3
let i_pair_ua = @n.xtn1.nsg13_lv_nmos[ids]*1e6
let i_replica_ua = @n.xtrn.nsg13_lv_nmos[ids]*1e6
let i_ref_ua = @n.xtrr.nsg13_lv_pmos[ids]*1e6
let mirror_ratio = i_pair_ua/(6*i_ref_ua)
let tank_v = v(tank_p)
let bias_v = v(xdut.bias)

let head_mp1_mv = (v(vdd)-v(tank_p)-abs(@n.xtp1.nsg13_lv_pmos[vdss]))*1e3
let head_mp2_mv = (v(vdd)-v(tank_n)-abs(@n.xtp2.nsg13_lv_pmos[vdss]))*1e3
let head_mn1_mv = (v(tank_p)-@n.xtn1.nsg13_lv_nmos[vdss])*1e3
let head_mn2_mv = (v(tank_n)-@n.xtn2.nsg13_lv_nmos[vdss])*1e3
let head_mrp_mv = (v(vdd)-v(xdut.replica)-abs(@n.xtrp.nsg13_lv_pmos[vdss]))*1e3
let head_mrn_mv = (v(xdut.replica)-@n.xtrn.nsg13_lv_nmos[vdss])*1e3
let head_mrr_mv = (v(vdd)-v(iref)-abs(@n.xtrr.nsg13_lv_pmos[vdss]))*1e3
let head_ma_mv = (v(vdd)-v(xdut.sense)-abs(@n.xta.nsg13_lv_pmos[vdss]))*1e3
let head_mb_mv = (v(vdd)-v(xdut.bias)-abs(@n.xtb.nsg13_lv_pmos[vdss]))*1e3
let head_mq_mv = (v(xdut.sense)-@n.xtq.nsg13_lv_nmos[vdss])*1e3
let head_mk_mv = (v(xdut.bias)-@n.xtk.nsg13_lv_nmos[vdss])*1e3

* inversion coefficient of the pair NMOS from gm/ID, EKV with n = 1.3
let gm_id_n = @n.xtn1.nsg13_lv_nmos[gm]/@n.xtn1.nsg13_lv_nmos[ids]
let ut = 8.617e-5*(@n.xtn1.nsg13_lv_nmos[tk])
let ic_n = ((2/(gm_id_n*1.3*ut)-1)^2-1)/4

print idd_ma i_pair_ua i_replica_ua i_ref_ua mirror_ratio tank_v bias_v
print head_mp1_mv head_mp2_mv head_mn1_mv head_mn2_mv head_mrp_mv head_mrn_mv head_mrr_mv head_ma_mv head_mb_mv head_mq_mv head_mk_mv
print gm_id_n
print ic_n
.endc
.end
