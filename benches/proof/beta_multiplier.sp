proof: reference current of a weak-inversion beta multiplier with K = 8 and 70 % of its resistance in rhigh

XM1 N1 N1 0 0 sg13_lv_nmos w=40u l=0.5u ng=8
XM2 N2 N1 NS 0 sg13_lv_nmos w=320u l=0.5u ng=64
XRH NS NR 0 rhigh w=0.5u l=3.1u
XRP NR 0 0 rppd w=0.5u l=8.7u
XM3 N1 N2 VDD VDD sg13_lv_pmos w=20u l=1u ng=4
XM4 N2 N2 VDD VDD sg13_lv_pmos w=20u l=1u ng=4
VDD VDD 0 {vdd}

* the zero-current state is a solution too; a start-up branch is the bias cell's
.nodeset v(n1)=0.25 v(n2)=0.8

.control
pre_set num_threads=1
option temp = -40
op
let iref_cold = @n.xm2.nsg13_lv_nmos[ids]
print iref_cold
option temp = 27
op
let iref_room = @n.xm2.nsg13_lv_nmos[ids]
let share = (v(ns) - v(nr))/v(ns)
let gm_id = @n.xm2.nsg13_lv_nmos[gm]/iref_room
print iref_room share gm_id
option temp = 125
op
let iref_hot = @n.xm2.nsg13_lv_nmos[ids]
print iref_hot
.endc
.end
