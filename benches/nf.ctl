* nf.ctl: the noise figure at the two points of the noise plot, and the worse
* The output terminations ROP and RON are taken out of the total, which makes them
* noiseless. The source's own noise is that of RSP and RSN.
* It reads the spectrum plot, which the deck makes current with setplot previous.
* ngspice goes on after an error, so a missing vector leaves its value at -1.
let nf_total = -1
let nf_total = onoise_spectrum^2
let nf_source = -1
let nf_source = onoise_rsp^2 + onoise_rsn^2
let nf_load = -1
let nf_load = onoise_rop^2 + onoise_ron^2
if length(nf_total) ne 2 or length(nf_source) ne 2 or length(nf_load) ne 2
  echo "error: the noise plot lacks the total, the source or the load at two frequencies"
  quit 1
end
if nf_source[0] le 0 or nf_source[1] le 0
  echo "error: the source's noise is not positive"
  quit 1
end
let nf_db = 10*log10((nf_total - nf_load)/nf_source)
let nf_lo_db = nf_db[0]
let nf_hi_db = nf_db[1]
let nf_worst = nf_lo_db
if nf_hi_db gt nf_worst
  let nf_worst = nf_hi_db
end
echo "nf_lo_db = $&nf_lo_db"
echo "nf_hi_db = $&nf_hi_db"
echo "nf_db = $&nf_worst"
