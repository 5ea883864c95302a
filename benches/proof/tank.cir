* proof tank at the sizer's sizes; the tail and BIAS are ideal sources, as the pair cell's replica holds them
VDD VDD 0 {vdd}
XL TANK_P TANK_N 0 inductor2 w={spiral_w} s={spiral_s} d={spiral_d} nr_r={spiral_turns} lead={spiral_lead}
XCT1 TANK_P TANK_N cap_cmim w={ct_side} l={ct_side}
XCT2 TANK_N TANK_P cap_cmim w={ct_side} l={ct_side}
CWIRE TANK_P TANK_N {wire}

XMP1 TANK_P TANK_N VDD VDD sg13_lv_pmos w={1.2u*pmos_fingers} l=0.13u ng={pmos_fingers}
XMP2 TANK_N TANK_P VDD VDD sg13_lv_pmos w={1.2u*pmos_fingers} l=0.13u ng={pmos_fingers}
XMN1 TANK_P GATE_P VTN 0 sg13_lv_nmos w={1.2u*nmos_fingers} l=0.13u ng={nmos_fingers}
XMN2 TANK_N GATE_N VTN 0 sg13_lv_nmos w={1.2u*nmos_fingers} l=0.13u ng={nmos_fingers}
XCK1 GATE_P TANK_N cap_cmim w={ck_side} l={ck_side}
XCK2 GATE_N TANK_P cap_cmim w={ck_side} l={ck_side}
XRB1 BIAS GATE_P 0 rhigh w=0.5u l={rb_length}
XRB2 BIAS GATE_N 0 rhigh w=0.5u l={rb_length}

VBIAS BIAS 0 {bias}
.param itail = {2*pair_current}
ITAIL VTN 0 DC {itail}
CVTN VTN 0 10p

* Without a start near the sizer's operating point, ngspice's operating point fell into gmin
* stepping at every run and at one current looped on rhigh's vmax warnings without end.
.nodeset v(vtn)={vtn} v(tank_p)={tank_dc} v(tank_n)={tank_dc} v(gate_p)={bias} v(gate_n)={bias}
