passive network for the noise figure measurement: a series resistor and a shunt branch in each line

.param rser = 50
VSP SP 0 DC 0 AC 0.5
VSN SN 0 DC 0 AC 0.5 180
RSP SP IN_P 50
RSN SN IN_N 50
R1P IN_P OUT_P {rser}
R1N IN_N OUT_N {rser}
* shunt
ROP OUT_P 0 50
RON OUT_N 0 50

.control
pre_set num_threads=1
noise v(out_p, out_n) vsp lin 2 7g 9g 1
setplot previous
.include $ROOT/benches/nf.ctl
.endc
.end
