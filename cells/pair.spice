* pair: complementary cross-coupled negative-conductance pair with replica bias
.subckt pair TANK_P TANK_N IREF VDD VSS

* PMOS pair, DC cross-coupled
XMP1 TANK_P TANK_N VDD VDD sg13_lv_pmos w=57.6u l=0.13u ng=48
XMP2 TANK_N TANK_P VDD VDD sg13_lv_pmos w=57.6u l=0.13u ng=48

* NMOS pair, cross-coupled through Ck
XMN1 TANK_P GATE_P VSS VSS sg13_lv_nmos w=28.8u l=0.13u ng=24
XMN2 TANK_N GATE_N VSS VSS sg13_lv_nmos w=28.8u l=0.13u ng=24
XCK1 GATE_P TANK_N cap_cmim w=12u l=12u
XCK2 GATE_N TANK_P cap_cmim w=12u l=12u
XRB1 BIAS GATE_P VSS rhigh w=0.5u l=8u
XRB2 BIAS GATE_N VSS rhigh w=0.5u l=8u

* replica half-circuit at one sixth of a side; its NMOS is the mirror master
XMRP REPLICA REPLICA VDD VDD sg13_lv_pmos w=9.6u l=0.13u ng=8
XMRN REPLICA BIAS VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=4

* IREF is drawn out through a diode equal to the replica PMOS
XMRR IREF IREF VDD VDD sg13_lv_pmos w=9.6u l=0.13u ng=8

* comparator: replica current against IREF, both copied at equal drain voltages
XMA SENSE REPLICA VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=4
XMB BIAS IREF VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=4
XMQ SENSE SENSE VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XMK BIAS SENSE VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XCB BIAS VSS cap_cmim w=20u l=20u
.ends pair
