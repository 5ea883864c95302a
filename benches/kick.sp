notch kick: calibration, then a 1 ps, 1 mA differential current pulse across the input with the ports terminated

.param ports = 50
.include $ROOT/benches/block.inc
XDUT IN_P IN_N OUT_P OUT_N IREF_A IREF_B VDD 0 notch

IKICK IN_N IN_P PULSE(0 1m 1n 1f 1f 1p 1)

.control
pre_set num_threads=1
.include $ROOT/benches/calibrate.ctl
save xdut.ta_p xdut.ta_n xdut.tb_p xdut.tb_n
tran 4p 57n 0 4p
.include $ROOT/benches/envelope.ctl
echo "code = $cal_code"
echo "cal_ok = $cal_ok"
echo "cal_a_mhz = $cal_a"
.endc
.end
