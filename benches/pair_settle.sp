pair start-up and supply step, stand-in reference current
VDD VDD 0 PWL(0 0 10n {vdd} 2u {vdd} 2.01u {vdd+0.05} 4u {vdd+0.05})
XDUT TANK_P TANK_N IREF VDD 0 pair
LT TANK_P TANK_N 1.5n
RT TANK_P TANK_N 500
BREF IREF 0 I = 34.2u/6*pow(2.5, (temper+40)/165)*min(1, time/10n)

.control
pre_set num_threads=1
tran 1n 4u 0 1n

meas tran idd_ramp_avg avg i(vdd) from=1.5u to=1.95u
meas tran idd_ramp_max max i(vdd) from=1.5u to=1.95u
meas tran idd_ramp_min min i(vdd) from=1.5u to=1.95u
meas tran idd_step_avg avg i(vdd) from=3.5u to=3.95u
meas tran idd_step_max max i(vdd) from=3.5u to=3.95u
meas tran idd_step_min min i(vdd) from=3.5u to=3.95u
meas tran vtn_ramp_max max v(xdut.vtn) from=1.5u to=1.95u
meas tran vtn_ramp_min min v(xdut.vtn) from=1.5u to=1.95u
meas tran vtn_step_max max v(xdut.vtn) from=3.5u to=3.95u
meas tran vtn_step_min min v(xdut.vtn) from=3.5u to=3.95u
let vcm = (v(tank_p) + v(tank_n))/2
meas tran vcm_ramp_max max vcm from=1.5u to=1.95u
meas tran vcm_ramp_min min vcm from=1.5u to=1.95u
meas tran vcm_step_max max vcm from=3.5u to=3.95u
meas tran vcm_step_min min vcm from=3.5u to=3.95u

let ripple_ramp_pct = 100*(idd_ramp_max-idd_ramp_min)/abs(idd_ramp_avg)
let ripple_step_pct = 100*(idd_step_max-idd_step_min)/abs(idd_step_avg)
let vtn_ramp_mv = 1e3*(vtn_ramp_max-vtn_ramp_min)
let vtn_step_mv = 1e3*(vtn_step_max-vtn_step_min)
let vcm_ramp_mv = 1e3*(vcm_ramp_max-vcm_ramp_min)
let vcm_step_mv = 1e3*(vcm_step_max-vcm_step_min)
let idd_ma = -idd_ramp_avg*1e3
print idd_ma ripple_ramp_pct ripple_step_pct vtn_ramp_mv vtn_step_mv vcm_ramp_mv vcm_step_mv
.endc
.end
