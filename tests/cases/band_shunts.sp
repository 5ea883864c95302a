passive case of the ac figures: two series resonators across the line, each a notch

.param f1 = 7.9g r1 = 10 f2 = 8.1g r2 = 10

VSP SP 0 DC 0 AC 0.5
VSN SN 0 DC 0 AC 0.5 180
RSP SP IN_P 50
RSN SN IN_N 50
RLP IN_P OUT_P 0.1
RLN IN_N OUT_N 0.1
ROP OUT_P 0 50
RON OUT_N 0 50

L1 IN_P M1 10n
C1 M1 N1 {1/((6.283185307*f1)^2*10n)}
R1 N1 IN_N {r1}
L2 IN_P M2 10n
C2 M2 N2 {1/((6.283185307*f2)^2*10n)}
R2 N2 IN_N {r2}

.control
pre_set num_threads=1
set cal_code = 0
set cal_ok = 0
set cal_a = 0
ac lin 1001 4g 14g
.include $ROOT/benches/figures.ctl
let m21 = mag(2*(v(out_p) - v(out_n)))
let m11 = mag(2*(v(in_p) - v(in_n)) - 1)
set wr_singlescale
set wr_vecnames
wrdata sweep.txt m21 m11
.endc
.end
