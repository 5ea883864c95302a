* tone.ctl: one transient with a sine of $tone_dbm available power at $tone_f, and
* |Sdd21| at the tone from the settled output, as .four would give it but over whole
* periods of two windows, 24 to 28 ns and 28 to 32 ns, which must agree within 0.05 dB.
* At a fixed step h the trapezoidal rule answers a tone at f as the circuit does at
* tan(pi f h)/(pi h), 29 MHz above f at 4 ps and 8 GHz, where the notch's slope is
* about 0.5 dB a MHz. So the tone runs at atan(pi fc h)/(pi h), which the circuit sees
* as fc, and the step is held at h.
* The available power of the balanced source is Vd^2/(8 x 100 ohm) for a peak Vd.
let tone_v = sqrt(800*1e-3*10^($tone_dbm/10))/2
set tone_amp = "$&tone_v"
let tone_v = atan(pi*$tone_f*4p)/(pi*4p)
set tone_fs = "$&tone_v"
alter @vsp[sin] = [ 0 $tone_amp $tone_fs 0 0 0 ]
alter @vsn[sin] = [ 0 $tone_amp $tone_fs 0 0 180 ]
tran 4p 32n 0 4p
let tone_n = 0
let tone_n = length(time)
if tone_n lt 2
  echo "error: no transient in the current plot"
  quit 1
end
let tone_t = time
if tone_t[tone_n - 1] lt 32n
  echo "error: the tone's transient ends before 32 ns"
  quit 1
end

let tone_w = floor(4n*$tone_fs)/$tone_fs
let tone_from1 = 28n - tone_w
let tone_from2 = 32n - tone_w
let tone_cos = cos(2*pi*$tone_fs*time)
let tone_sin = sin(2*pi*$tone_fs*time)
let tone_oc = (v(out_p) - v(out_n))*tone_cos
let tone_os = (v(out_p) - v(out_n))*tone_sin
let tone_ic = (v(sp) - v(sn))*tone_cos
let tone_is = (v(sp) - v(sn))*tone_sin
meas tran tone_oc1 integ tone_oc from=$&tone_from1 to=28n
meas tran tone_os1 integ tone_os from=$&tone_from1 to=28n
meas tran tone_ic1 integ tone_ic from=$&tone_from1 to=28n
meas tran tone_is1 integ tone_is from=$&tone_from1 to=28n
meas tran tone_oc2 integ tone_oc from=$&tone_from2 to=32n
meas tran tone_os2 integ tone_os from=$&tone_from2 to=32n
meas tran tone_ic2 integ tone_ic from=$&tone_from2 to=32n
meas tran tone_is2 integ tone_is from=$&tone_from2 to=32n
let tone_in2 = tone_ic2^2 + tone_is2^2
if tone_in2 le 0
  echo "error: the tone has no input"
  quit 1
end
let tone_db1 = 10*log10(4*(tone_oc1^2 + tone_os1^2)/(tone_ic1^2 + tone_is1^2))
let tone_db = 10*log10(4*(tone_oc2^2 + tone_os2^2)/tone_in2)
if abs(tone_db - tone_db1) gt 0.05
  echo "error: |Sdd21| at the tone moved by more than 0.05 dB from 24-28 ns to 28-32 ns, so the output has not settled"
  quit 1
end

echo "tone at $tone_dbm dBm: sdd21 $&tone_db dB"
