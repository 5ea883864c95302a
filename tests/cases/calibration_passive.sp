passive case of the trim calibration: a series resonator across the line whose absorption falls with code

.param supply = {vdd} rport = 50 code = 16 a_cal = 300
.param rshunt = {40/(1 + 0.12*code)}

VDD VDD 0 {supply}
VSP SP 0 DC 0 AC 0.5
VSN SN 0 DC 0 AC 0.5 180
RSP SP IN_P {rport}
RSN SN IN_N {rport}
RLP IN_P OUT_P 0.1
RLN IN_N OUT_N 0.1
ROP OUT_P 0 {rport}
RON OUT_N 0 {rport}

LSH IN_P SH1 10n
CSH SH1 SH2 39.58f
RSH SH2 IN_N {rshunt}

BCT CAL_TEMP 0 V = temper
BCS CAL_SUPPLY 0 V = {supply}
BCR CAL_RPORT 0 V = {rport}
BCC CAL_CODE 0 V = {code}
BCA CAL_TARGET 0 V = {a_cal}

.control
pre_set num_threads=1
.include $ROOT/benches/calibrate.ctl
echo "code = $cal_code"
echo "cal_ok = $cal_ok"
echo "cal_a_mhz = $cal_a"
.endc
.end
