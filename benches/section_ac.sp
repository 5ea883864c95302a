section ac: loss and phase of the 90 degree section alone, 50 ohm a terminal

* the coupling of the two section spirals (k = 0.0124 in cells/notch.k) is left out,
* since the notch's K file names spirals that this cell does not have
XDUT IN_P IN_N OUT_P OUT_N 0 section

VSP SP 0 DC 0 AC 0.5
VSN SN 0 DC 0 AC 0.5 180
RSP SP IN_P 50
RSN SN IN_N 50
ROP OUT_P 0 50
RON OUT_N 0 50

.control
pre_set num_threads=1
ac lin 1001 4g 14g
let s21 = 2*(v(out_p) - v(out_n))
let loss = db(s21)
let phase = 180/pi*cph(s21)
* the sizer's fc of the wide design at tt
meas ac loss_db find loss at=7.954g
meas ac phase_deg find phase at=7.954g
meas ac f90 when phase=-90
let f90_ghz = f90/1e9
print loss_db phase_deg f90_ghz
.endc
.end
