two coupled spiral tanks, driven in phase and in antiphase

XDUT A_P A_N B_P B_N 0 spiral_pair
.include $ROOT/build/pex/spiral_pair.k
BK COUPLING 0 V = {k_xla_xlb}

.param phase = 0
IA A_N A_P DC 0 AC 1
IB B_N B_P DC 0 AC 1 {phase}
* The cell is passive and its tanks have no DC path to ground, so the operating
* point fell back to a transient run (review N5). 1 Gohm from one node of each
* tank to ground gives it one; the tank's parallel resistance at resonance is
* about 0.9 kohm at the tank cell's Q0 of 15, six orders below.
RGA A_N 0 1G
RGB B_N 0 1G

.control
pre_set num_threads=1
op
let k = v(coupling)
set k = $&k

* in phase: the mode of L + M
ac lin 601 5g 11g
let z = mag(v(a_p) - v(a_n))
meas ac coarse max_at z
let low = 0.97*coarse
let high = 1.03*coarse
set low = $&low
set high = $&high
ac lin 2001 $low $high
let z = mag(v(a_p) - v(a_n))
meas ac even max_at z
set even = $&even

* in antiphase: the mode of L - M
alterparam phase = 180
reset
ac lin 601 5g 11g
let z = mag(v(a_p) - v(a_n))
meas ac coarse max_at z
let low = 0.97*coarse
let high = 1.03*coarse
set low = $&low
set high = $&high
ac lin 2001 $low $high
let z = mag(v(a_p) - v(a_n))
meas ac odd max_at z
set odd = $&odd

* uncoupled
alterparam k_xla_xlb = 0
reset
ac lin 601 5g 11g
let z = mag(v(a_p) - v(a_n))
meas ac coarse max_at z
let low = 0.97*coarse
let high = 1.03*coarse
set low = $&low
set high = $&high
ac lin 2001 $low $high
let z = mag(v(a_p) - v(a_n))
meas ac alone max_at z

let split = $odd - $even
let predicted = alone*(1/sqrt(1 - $k) - 1/sqrt(1 + $k))
let split_ratio = split/predicted
let even_ghz = $even/1e9
let odd_ghz = $odd/1e9
let alone_ghz = alone/1e9
let split_mhz = split/1e6
let predicted_mhz = predicted/1e6
echo "k = $k"
echo "even_ghz = $&even_ghz"
echo "odd_ghz = $&odd_ghz"
echo "alone_ghz = $&alone_ghz"
echo "split_mhz = $&split_mhz"
echo "predicted_mhz = $&predicted_mhz"
echo "split_ratio = $&split_ratio"
.endc
.end
