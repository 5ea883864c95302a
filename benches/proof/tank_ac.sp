proof: tank impedance with the pair off and on at the sizer's current
.include tank.cir
IAC TANK_N TANK_P DC 0 AC 1
.csparam on = {itail}

.control
pre_set num_threads=1

set current = $&on

* pair off: 2 nA of tail current
alterparam itail = 2n
reset
ac lin 1001 4g 14g
let z = mag(v(tank_p) - v(tank_n))
meas ac coarse max_at z
let low = 0.85*coarse
let high = 1.15*coarse
set low = $&low
set high = $&high
ac lin 2001 $low $high
let z = mag(v(tank_p) - v(tank_n))
meas ac fc0 max_at z
meas ac zpeak0 max z
let edge = zpeak0/sqrt(2)
meas ac below0 when z=$&edge rise=last to=$&fc0
meas ac above0 when z=$&edge fall=1 from=$&fc0
let q0 = fc0/(above0 - below0)
let fc0_ghz = fc0/1e9
set q0 = $&q0
set fc0_ghz = $&fc0_ghz

* pair on at the sizer's current
alterparam itail = $current
reset
op
let idd_ua = -i(vdd)*1e6
let vtn_v = v(vtn)
let tank_v = v(tank_p)
let gm_n_ms = @n.xmn1.nsg13_lv_nmos[gm]*1e3
let gm_p_ms = @n.xmp1.nsg13_lv_pmos[gm]*1e3
set idd_ua = $&idd_ua
set vtn_v = $&vtn_v
set tank_v = $&tank_v
set gm_n_ms = $&gm_n_ms
set gm_p_ms = $&gm_p_ms
ac lin 1001 4g 14g
let z = mag(v(tank_p) - v(tank_n))
meas ac coarse max_at z
let low = 0.85*coarse
let high = 1.15*coarse
set low = $&low
set high = $&high
ac lin 2001 $low $high
let z = mag(v(tank_p) - v(tank_n))
meas ac fc max_at z
meas ac zpeak max z
let edge = zpeak/sqrt(2)
meas ac below when z=$&edge rise=last to=$&fc
meas ac above when z=$&edge fall=1 from=$&fc
let qe = fc/(above - below)
let r = 1 - $q0/qe
let fc_ghz = fc/1e9

echo "fc0_ghz = $fc0_ghz"
echo "q0 = $q0"
echo "fc_ghz = $&fc_ghz"
echo "qe = $&qe"
echo "r = $&r"
echo "idd_ua = $idd_ua"
echo "vtn_v = $vtn_v"
echo "tank_v = $tank_v"
echo "gm_n_ms = $gm_n_ms"
echo "gm_p_ms = $gm_p_ms"
.endc
.end
