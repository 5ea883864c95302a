* pair: complementary cross-coupled negative-conductance pair with an NMOS tail and replica bias
.subckt pair TANK_P TANK_N IREF VDD VSS

* PMOS pair, DC cross-coupled
XMP1 TANK_P TANK_N VDD VDD sg13_lv_pmos w=48u l=0.13u ng=40
XMP2 TANK_N TANK_P VDD VDD sg13_lv_pmos w=48u l=0.13u ng=40

* NMOS pair, cross-coupled through Ck, sources on VTN
XMN1 TANK_P GATE_P VTN VSS sg13_lv_nmos w=24u l=0.13u ng=20
XMN2 TANK_N GATE_N VTN VSS sg13_lv_nmos w=24u l=0.13u ng=20
XCK1 GATE_P TANK_N cap_cmim w=10.59u l=10.59u
XCK2 GATE_N TANK_P cap_cmim w=10.59u l=10.59u
XRB1 BIAS GATE_P VSS rhigh w=0.5u l=6.18u
XRB2 BIAS GATE_N VSS rhigh w=0.5u l=6.18u

* tail, 12 x IREF, three times its copy XMRT
XMT VTN VTR VSS VSS sg13_lv_nmos w=96u l=1u ng=24
XCT VTN VSS cap_cmim w=20u l=20u

* replica stack at 4 x IREF: a diode near the pair's current density (0.286 against
* 0.3 IREF a finger) over a diode copy of the tail; its size sets the mismatch of
* BIAS (design review M1)
XMRN BIAS BIAS VTR VSS sg13_lv_nmos w=16.8u l=0.13u ng=14
XMRT VTR VTR VSS VSS sg13_lv_nmos w=32u l=1u ng=8
XCB BIAS VSS cap_cmim w=20u l=20u

* IREF is drawn out through a diode; its copy at 4 x IREF feeds the replica stack
XMRR IREF IREF VDD VDD sg13_lv_pmos w=32u l=0.3u ng=4
XMRF BIAS IREF VDD VDD sg13_lv_pmos w=128u l=0.3u ng=16
.ends pair
