notch ac: calibration on the absorption, then Sdd21 and Sdd11 from 4 to 14 GHz at the run's own point

.param ports = 50
.include $ROOT/benches/block.inc
XDUT IN_P IN_N OUT_P OUT_N IREF_A IREF_B VDD 0 notch

.control
pre_set num_threads=1
.include $ROOT/benches/calibrate.ctl
.include $ROOT/benches/sweep.ctl
.include $ROOT/benches/figures.ctl
.endc
.end
