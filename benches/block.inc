* block.inc: what every block bench shares around XDUT, the trim's stand-in reference,
* the spirals' coupling, the ports and the probes that the calibration reads
* The deck sets .param ports, its own port resistance, before it includes this file.
.param supply = {vdd} rport = {ports} code = 16
.include standin.inc
.include ../cells/notch.k

VDD VDD 0 {supply}

* a balanced source of 1 V in all behind rport a terminal, rport on each output
VSP SP 0 DC 0 AC 0.5
VSN SN 0 DC 0 AC 0.5 180
RSP SP IN_P {rport}
RSN SN IN_N {rport}
ROP OUT_P 0 {rport}
RON OUT_N 0 {rport}

* read back by calibrate.ctl at each step
BCT CAL_TEMP 0 V = temper
BCS CAL_SUPPLY 0 V = {supply}
BCR CAL_RPORT 0 V = {rport}
BCC CAL_CODE 0 V = {code}
BCA CAL_TARGET 0 V = {a_cal}
