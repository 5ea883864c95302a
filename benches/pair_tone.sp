pair average current and tank common mode under a differential tone

VDD VDD 0 {vdd}
XDUT TANK_P TANK_N IREF VDD 0 pair
LT TANK_P TANK_N 1.5n
CT TANK_P TANK_N 160f
RT TANK_P TANK_N 750 tc1=-1.8m
BTEMP TEMPERATURE 0 V = temper

* twins of the pair devices at the DUT's node voltages, since extracted device names differ
ETP TP 0 TANK_P 0 1
ETN TN 0 TANK_N 0 1
EGP GP 0 XDUT.GATE_P 0 1
EGN GN 0 XDUT.GATE_N 0 1
EVD VD 0 VDD 0 1
XTP1 TP TN VD VD sg13_lv_pmos w=57.6u l=0.13u ng=48
XTP2 TN TP VD VD sg13_lv_pmos w=57.6u l=0.13u ng=48
XTN1 TP GP 0 0 sg13_lv_nmos w=28.8u l=0.13u ng=24
XTN2 TN GN 0 0 sg13_lv_nmos w=28.8u l=0.13u ng=24
BREF IREF 0 I = 40u/6*pow(2.5, (temper+40)/165)
IDRIVE TANK_N TANK_P DC 0 AC 1 SIN(0 0 1g)

* The forced runs set RFORCE to 1 mohm, so VFORCE holds the differential swing while the common mode stays free.
VFORCE TANK_P FORCE DC 0 SIN(0 0 1g)
RFORCE FORCE TANK_N 1T

* The released run drives the tank for 50 ns only, to see whether the pair keeps oscillating.
.param release=0 ftone=1g
BRELEASE TANK_N TANK_P I = release*sin(2*pi*ftone*time)*(time < 50n)

.control
* Hold ngspice to one thread, since it starts two by default.
pre_set num_threads=1

* resonance with the pair on
op
let rt = 750*(1 - 1.8m*(v(temperature) - 27))
set rtank = $&rt
ac lin 3001 2g 20g
let zdiff = mag(v(tank_p)-v(tank_n))
meas ac fres max_at zdiff
let fstart = fres - 50e6
let fstop = fres + 50e6
ac lin 2001 $&fstart $&fstop
let zdiff = mag(v(tank_p)-v(tank_n))
meas ac zpeak max zdiff
meas ac fres max_at zdiff
let f0_ghz = fres/1e9
let g_pair_ac_ms = (1/zpeak - 1/$rtank)*1e3
let r_stand_in = 0 - g_pair_ac_ms*1e-3*$rtank
echo "f0_ghz = $&f0_ghz"
echo "g_pair_ac_ms = $&g_pair_ac_ms"
echo "r_stand_in = $&r_stand_in"
set f0 = $&fres

* whole periods at the end
let periods = floor(5n*fres)
let tstop = 100n
let tfrom = tstop - periods/fres
let tprev = tfrom - periods/fres
set tstop = $&tstop
set tfrom = $&tfrom
set tprev = $&tprev

* forced 6 mV and 0.26 V differential, driven by the forced run's current, released
set runs = ( small forced driven released )
foreach k 1 2 3 4
  set run = $runs[$k]
  if $k = 4
    alterparam release = $drive
    alterparam ftone = $f0
  end
  reset
  save v(tank_p) v(tank_n) v(xdut.gate_p) v(xdut.gate_n) i(vdd) i(vforce)
  save @n.xtn1.nsg13_lv_nmos[ids] @n.xtn2.nsg13_lv_nmos[ids]
  save @n.xtp1.nsg13_lv_pmos[ids] @n.xtp2.nsg13_lv_pmos[ids]
  if $k = 1
    alter @vforce[sin] = [ 0 0.006 $f0 ]
    alter @rforce[resistance] = 1m
  end
  if $k = 2
    alter @vforce[sin] = [ 0 0.26 $f0 ]
    alter @rforce[resistance] = 1m
  end
  if $k = 3
    alter @idrive[sin] = [ 0 $drive $f0 ]
  end
  tran 2p $tstop 0 2p

  let vd = v(tank_p)-v(tank_n)
  let vcm = (v(tank_p)+v(tank_n))/2
  let idd = -i(vdd)
  let in = @n.xtn1.nsg13_lv_nmos[ids] + @n.xtn2.nsg13_lv_nmos[ids]
  let ip = @n.xtp1.nsg13_lv_pmos[ids] + @n.xtp2.nsg13_lv_pmos[ids]
  let ipair = (@n.xtp1.nsg13_lv_pmos[ids] - @n.xtn1.nsg13_lv_nmos[ids] - @n.xtp2.nsg13_lv_pmos[ids] + @n.xtn2.nsg13_lv_nmos[ids])/2
  let phase = 2*pi*$f0*time
  let vd_sin = vd*sin(phase)
  let vd_cos = vd*cos(phase)
  let vg = v(xdut.gate_p)-v(xdut.gate_n)
  let vg_sin = vg*sin(phase)
  let vg_cos = vg*cos(phase)
  let ipair_sin = ipair*sin(phase)
  let ipair_cos = ipair*cos(phase)
  let iforce_sin = -i(vforce)*sin(phase)
  let iforce_cos = -i(vforce)*cos(phase)
  meas tran idd_avg avg idd from=$tfrom to=$tstop
  meas tran idd_prev avg idd from=$tprev to=$tfrom
  meas tran in_avg avg in from=$tfrom to=$tstop
  meas tran ip_avg avg ip from=$tfrom to=$tstop
  meas tran vcm_avg avg vcm from=$tfrom to=$tstop
  meas tran vp_max max v(tank_p) from=$tfrom to=$tstop
  meas tran vp_min min v(tank_p) from=$tfrom to=$tstop
  meas tran vs avg vd_sin from=$tfrom to=$tstop
  meas tran vc avg vd_cos from=$tfrom to=$tstop
  meas tran gs avg vg_sin from=$tfrom to=$tstop
  meas tran gc avg vg_cos from=$tfrom to=$tstop
  meas tran is avg ipair_sin from=$tfrom to=$tstop
  meas tran ic avg ipair_cos from=$tfrom to=$tstop
  meas tran fs avg iforce_sin from=$tfrom to=$tstop
  meas tran fc avg iforce_cos from=$tfrom to=$tstop
  meas tran tten trig vd val=0 rise=1 td=$tfrom targ vd val=0 rise=11 td=$tfrom

  let idd_ua = idd_avg*1e6
  let idd_drift_pct = (idd_avg/idd_prev - 1)*100
  let in_ua = in_avg*1e6
  let ip_ua = ip_avg*1e6
  let vcm_mv = vcm_avg*1e3
  let swing_mv = (vp_max - vp_min)/2*1e3
  let vd1_mv = 2*sqrt(vs^2 + vc^2)*1e3
  let gate_ratio = sqrt(gs^2 + gc^2)/sqrt(vs^2 + vc^2)
  let f_ghz = 10/tten/1e9
  let g_pair_ms = -(is*vs + ic*vc)/(vs^2 + vc^2)*1e3
  echo "idd_ua_$run = $&idd_ua"
  echo "idd_drift_pct_$run = $&idd_drift_pct"
  echo "in_ua_$run = $&in_ua"
  echo "ip_ua_$run = $&ip_ua"
  echo "vcm_mv_$run = $&vcm_mv"
  echo "swing_mv_$run = $&swing_mv"
  echo "vd1_mv_$run = $&vd1_mv"
  echo "gate_ratio_$run = $&gate_ratio"
  echo "f_ghz_$run = $&f_ghz"
  echo "g_pair_ms_$run = $&g_pair_ms"

  if $k = 1
    set idd_small = $&idd_ua
    set in_small = $&in_ua
    set ip_small = $&ip_ua
    set vcm_small = $&vcm_mv
    set g_small = $&g_pair_ms
  else
    let idd_ratio = idd_ua/$idd_small
    let in_ratio = in_ua/$in_small
    let ip_ratio = ip_ua/$ip_small
    let vcm_shift_mv = vcm_mv - $vcm_small
    let g_ratio = g_pair_ms/$g_small
    echo "idd_ratio_$run = $&idd_ratio"
    echo "in_ratio_$run = $&in_ratio"
    echo "ip_ratio_$run = $&ip_ratio"
    echo "vcm_shift_mv_$run = $&vcm_shift_mv"
    echo "g_ratio_$run = $&g_ratio"
  end
  if $k = 2
    let drive = 2*sqrt(fs^2 + fc^2)
    let drive_ua = drive*1e6
    echo "drive_ua = $&drive_ua"
    set drive = $&drive
  end
end
.endc
.end
