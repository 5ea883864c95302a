tank impedance with the pair off and on, stand-in reference current

VDD VDD 0 {vdd}
XDUT TANK_P TANK_N IREF VDD 0 tank
BTEMP TEMPERATURE 0 V = temper

.param iref=1n
ISTAND IREF 0 DC {iref}
IAC TANK_N TANK_P DC 0 AC 1

.control
pre_set num_threads=1

* ngspice 45's meas misreads lin sweeps of 4001 points, so the sweeps stay at 2001 or fewer.
* pair off: 1 nA of reference current holds its nodes, with r below 1e-4
op
let start = 34.2u/6*2.5^((v(temperature) + 40)/165)
set iref = $&start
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
set zpeak0 = $&zpeak0

* pair on: the stand-in reference of pair_op, 34.2 uA per side at -40 C, x2.5 at 125 C
alterparam iref = $iref
reset
op
let idd_ua = -i(vdd)*1e6
set idd_ua = $&idd_ua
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
echo "zpeak0_ohm = $zpeak0"
echo "fc_ghz = $&fc_ghz"
echo "qe = $&qe"
echo "zpeak_ohm = $&zpeak"
echo "r = $&r"
echo "idd_ua = $idd_ua"
.endc
.end
