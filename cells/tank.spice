* tank: spiral, Ct as two MIMs in antiparallel, and the pair
.subckt tank TANK_P TANK_N IREF VDD VSS
XL TANK_P TANK_N VSS inductor2 w=6u s=2.1u d=131.8u nr_r=2 lead=4.25u
XCT1 TANK_P TANK_N cap_cmim w=7.5u l=7.5u
XCT2 TANK_N TANK_P cap_cmim w=7.5u l=7.5u
XPAIR TANK_P TANK_N IREF VDD VSS pair
.ends tank
