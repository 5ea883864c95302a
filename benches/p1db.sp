notch p1db: calibration, the sweep for fc, then a sine at fc raised in 2.5 dB steps until |Sdd21| has risen 1 dB

.param ports = 50
.include $ROOT/benches/block.inc
XDUT IN_P IN_N OUT_P OUT_N IREF_A IREF_B VDD 0 notch

.include $ROOT/benches/twins.inc

.control
pre_set num_threads=1
.include $ROOT/benches/calibrate.ctl
.include $ROOT/benches/sweep.ctl
.include $ROOT/benches/band.ctl
set tone_f = "$&band_fc"
meas ac p1_ac_db find band_db at=$&band_fc
set p1_ac_db = "$&p1_ac_db"
.include $ROOT/benches/tone_op.ctl
save out_p out_n sp sn vdd xdut.ta_p xdut.ta_n xdut.tb_p xdut.tb_n xdut.xpa.vtn xdut.xpb.vtn
.include $ROOT/benches/p1db.ctl
echo "code = $cal_code"
echo "cal_ok = $cal_ok"
.endc
.end
