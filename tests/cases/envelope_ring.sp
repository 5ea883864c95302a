synthetic ringing of two tanks after a kick at 1 ns, for the envelope measurement

* each tank holds two modes of equal amplitude; f2 = f1 gives one mode, f2 - f1 a beat;
* offset is a static difference between its nodes, as mismatch gives
.param tau_a = 20n f1_a = 8g f2_a = 8g tau_b = 20n f1_b = 8g f2_b = 8g offset_a = 0 offset_b = 0

.subckt ring VSS
BA TA_P VSS V = offset_a + u(time - 1n)*exp(-(time - 1n)/tau_a)*0.5m*(sin(2*pi*f1_a*(time - 1n)) + sin(2*pi*f2_a*(time - 1n)))
RA TA_N VSS 1
BB TB_P VSS V = offset_b + u(time - 1n)*exp(-(time - 1n)/tau_b)*0.5m*(sin(2*pi*f1_b*(time - 1n)) + sin(2*pi*f2_b*(time - 1n)))
RB TB_N VSS 1
.ends ring

XDUT 0 ring

.control
pre_set num_threads=1
tran 4p 57n 0 4p
.include $ROOT/benches/envelope.ctl
.endc
.end
