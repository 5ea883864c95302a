tank kick: a 1 ps, 1 mA current pulse across the tank, the stand-in reference raised near the critical current
* Bench-only kick of the architecture's Definitions (kick.env_ratio) on the tank cell alone: the largest
* |v(TANK_P) - v(TANK_N)| 50 to 55 ns after the pulse over the largest before that. It sets the kick's
* time step for the block benches (tests/kick_step.test) and is a stretch row at every corner.

VDD VDD 0 {vdd}
XDUT TANK_P TANK_N IREF VDD 0 tank

* pair_op's stand-in reference, raised by kick_raise so that the envelope ratio lies between 0.05
* and 0.5 at tt, 27 C, 1.2 V (set with tests/kick_step.test)
.param kick_raise=1.41
BREF IREF 0 I = {kick_raise}*34.2u/6*pow(2.5, (temper+40)/165)

IKICK TANK_N TANK_P PULSE(0 1m 1n 1f 1f 1p 1)

.control
pre_set num_threads=1
save tank_p tank_n
* maximum step: the longest that agrees with 2 ps within 2 % of the ratio
tran 4p 57n 0 4p
let vd = abs(v(tank_p) - v(tank_n))
meas tran before max vd from=1n to=51n
meas tran late max vd from=51n to=56n
let env_ratio = late/before
let kick_peak_mv = 1000*before
echo "env_ratio = $&env_ratio"
echo "kick_peak_mv = $&kick_peak_mv"
.endc
.end
