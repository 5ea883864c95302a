notch noise: calibration, the sweep for fc, then the noise figure at 0.85 fc and 1.15 fc

.param ports = 50
.include $ROOT/benches/block.inc
XDUT IN_P IN_N OUT_P OUT_N IREF_A IREF_B VDD 0 notch

.control
pre_set num_threads=1
.include $ROOT/benches/calibrate.ctl
.include $ROOT/benches/sweep.ctl
.include $ROOT/benches/band.ctl
let nf_v = 0.85*band_fc
set nf_lo = "$&nf_v"
let nf_v = 1.15*band_fc
set nf_hi = "$&nf_v"
noise v(out_p, out_n) vsp lin 2 $nf_lo $nf_hi 1
setplot previous
.include $ROOT/benches/nf.ctl
echo "code = $cal_code"
echo "cal_ok = $cal_ok"
.endc
.end
