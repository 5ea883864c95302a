* tank: spiral, Ct as two MIMs in antiparallel, and the pair
.subckt tank TANK_P TANK_N IREF VDD VSS
XL TANK_P TANK_N VSS inductor2 w=6u s=2.1u d=145u nr_r=2 lead=4.25u
XCT1 TANK_P TANK_N cap_cmim w=7.67u l=7.67u
XCT2 TANK_N TANK_P cap_cmim w=7.67u l=7.67u
XPAIR TANK_P TANK_N IREF VDD VSS pair
.ends tank
