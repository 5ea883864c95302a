pair under a strong tone, stand-in tank set to r = 0.9

VDD VDD 0 {vdd}
XDUT TANK_P TANK_N IREF VDD 0 pair
LT TANK_P TANK_N 1.5n
CT TANK_P TANK_N 160f
RT TANK_P TANK_N 750 tc1=-1.8m
BTEMP TEMPERATURE 0 V = temper

.param iref=10u aforce=0 rforce=1T atone=0 ftone=8g
ISTAND IREF 0 DC {iref}
IAC TANK_N TANK_P DC 0 AC 1

* The forced run sets rforce to 1 mohm, so VFORCE holds the differential swing while the common mode stays free.
VFORCE TANK_P FORCE DC 0 SIN(0 {aforce} {ftone})
RFORCE FORCE TANK_N {rforce}

* The tone is removed at 50 ns to see whether the pair keeps oscillating.
BTONE TANK_N TANK_P I = atone*sin(2*pi*ftone*time)*(time < 50n)

.control
pre_set num_threads=1
set tmax = 5p

op
let rt = 750*(1 - 1.8m*(v(temperature) - 27))
set rtank = $&rt
let start = 40u/6*2.5^((v(temperature) + 40)/165)
set iref = $&start

ac lin 3001 2g 20g
let zdiff = mag(v(tank_p) - v(tank_n))
meas ac fres max_at zdiff
set fres = $&fres

* Stand-in reference: the current that sets the stand-in tank's r to 0.9, as a part's calibration would.
* The first step takes r to grow as the square root of the current; the later ones use the slope measured between the last two.
set target = 0.9
set found = 0
set slope = 0.5
set count = 0
while $count < 10
  alterparam iref = $iref
  reset
  let low = $fres - 100e6
  let high = $fres + 100e6
  ac lin 401 $&low $&high
  let zdiff = mag(v(tank_p) - v(tank_n))
  let gnet = real(1/(v(tank_p) - v(tank_n)))
  meas ac fres max_at zdiff
  meas ac gpeak find gnet at=fres
  let r = 1 - gpeak*$rtank
  set fres = $&fres
  set r = $&r
  if abs(r - $target) < 0.001
    set found = 1
    break
  end
  if $count > 0
    let slope = ln(r/$rlast)/ln($iref/$ilast)
    if slope < 0.2
      let slope = 0.2
    end
    if slope > 2
      let slope = 2
    end
    set slope = $&slope
  end
  let step = ($target/r)^(1/$slope)
  if step > 4
    let step = 4
  end
  if step < 0.25
    let step = 0.25
  end
  let next = $iref*step
  set rlast = $r
  set ilast = $iref
  set iref = $&next
  let next = $count + 1
  set count = $&next
end
if $found = 0
  echo "pair_tone: stand-in search ended at r = $r with IREF = $iref A"
  quit 1
end
let iref_ua = $iref*1e6
let f0_ghz = $fres/1e9
let g_pair_ms = (gpeak - 1/$rtank)*1e3
echo "iref_ua = $&iref_ua"
echo "f0_ghz = $&f0_ghz"
echo "r_stand_in = $r"
echo "g_pair_ms = $&g_pair_ms"
set g_pair = $&g_pair_ms
set f0 = $fres

op
let idd_q = -i(vdd)
let vcm_q = (v(tank_p) + v(tank_n))/2
set idd_q = $&idd_q
set vcm_q = $&vcm_q

* held tone, 0.26 V peak differential
alterparam aforce = 0.26
alterparam rforce = 1m
alterparam ftone = $f0
reset
tran $tmax 40n 0 $tmax
let periods = floor(5n*$f0)
let tto = 40n
let tfrom = tto - periods/$f0
let tprev = tfrom - periods/$f0
let vd = v(tank_p) - v(tank_n)
let phase = 2*pi*$f0*time
let vd_sin = vd*sin(phase)
let vd_cos = vd*cos(phase)
let if_sin = -i(vforce)*sin(phase)
let if_cos = -i(vforce)*cos(phase)
let idd = -i(vdd)
let vcm = (v(tank_p) + v(tank_n))/2
meas tran vs avg vd_sin from=$&tfrom to=$&tto
meas tran vc avg vd_cos from=$&tfrom to=$&tto
meas tran fs avg if_sin from=$&tfrom to=$&tto
meas tran fc avg if_cos from=$&tfrom to=$&tto
meas tran idd_avg avg idd from=$&tfrom to=$&tto
meas tran idd_prev avg idd from=$&tprev to=$&tfrom
meas tran vcm_avg avg vcm from=$&tfrom to=$&tto
let drive = 2*sqrt(fs^2 + fc^2)
let drive_ua = drive*1e6
let g_held_ms = ((fs*vs + fc*vc)/(vs^2 + vc^2) - 1/$rtank)*1e3
let g_ratio_held = g_held_ms/$g_pair
let idd_rise_pct = (idd_avg/$idd_q - 1)*100
let idd_drift_pct = (idd_avg/idd_prev - 1)*100
let vcm_shift_mv = (vcm_avg - $vcm_q)*1e3
echo "drive_ua = $&drive_ua"
echo "g_ratio_held = $&g_ratio_held"
echo "idd_rise_pct_held = $&idd_rise_pct"
echo "idd_drift_pct_held = $&idd_drift_pct"
echo "vcm_shift_mv_held = $&vcm_shift_mv"
set drive = $&drive

* the same fundamental current as a tone for 50 ns, then released
alterparam aforce = 0
alterparam rforce = 1T
alterparam atone = $drive
reset
tran $tmax 100n 0 $tmax
let periods = floor(5n*$f0)
let tdto = 50n
let tdfrom = tdto - periods/$f0
let trto = 100n
let trfrom = trto - periods/$f0
let idd = -i(vdd)
let vcm = (v(tank_p) + v(tank_n))/2
meas tran vp_max max v(tank_p) from=$&tdfrom to=$&tdto
meas tran vp_min min v(tank_p) from=$&tdfrom to=$&tdto
meas tran idd_avg avg idd from=$&tdfrom to=$&tdto
meas tran vcm_avg avg vcm from=$&tdfrom to=$&tdto
meas tran vr_max max v(tank_p) from=$&trfrom to=$&trto
meas tran vr_min min v(tank_p) from=$&trfrom to=$&trto
let swing_mv_driven = (vp_max - vp_min)/2*1e3
let idd_rise_pct = (idd_avg/$idd_q - 1)*100
let vcm_shift_mv = (vcm_avg - $vcm_q)*1e3
let swing_mv_released = (vr_max - vr_min)/2*1e3
echo "swing_mv_driven = $&swing_mv_driven"
echo "idd_rise_pct_driven = $&idd_rise_pct"
echo "vcm_shift_mv_driven = $&vcm_shift_mv"
echo "swing_mv_released = $&swing_mv_released"
.endc
.end
