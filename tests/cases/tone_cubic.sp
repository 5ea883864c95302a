memoryless cubic amplifier for the P1dB measurement, gain 2 gain (1 + 3/4 cubic A^2) at the tone

.param gain = 0.05 cubic = 10 start = 0 lag = 1n
VSP SP 0 DC 0 AC 0.5
VSN SN 0 DC 0 AC 0.5 180
RSP SP IN_P 50
RSN SN IN_N 50
RIP IN_P 0 1g
RIN IN_N 0 1g
* the gain starts 1 + start times its end and settles with the time constant lag
BOP OUT_P 0 V = 0.5*gain*(1 + start*exp(-time/lag))*(v(in_p) - v(in_n))*(1 + cubic*(v(in_p) - v(in_n))^2)
BON OUT_N 0 V = -0.5*gain*(1 + start*exp(-time/lag))*(v(in_p) - v(in_n))*(1 + cubic*(v(in_p) - v(in_n))^2)

.control
pre_set num_threads=1
set tone_f = 8e9
set p1_ac_db = -20
.include $ROOT/benches/p1db.ctl
.endc
.end
