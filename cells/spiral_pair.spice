* spiral_pair: two tank spirals mirrored about the axis between them, each with its Ct
.subckt spiral_pair A_P A_N B_P B_N VSS
XLA A_P A_N VSS inductor2 w=6u s=2.1u d=145u nr_r=2 lead=4.25u
XCA1 A_P A_N cap_cmim w=10u l=10u
XCA2 A_N A_P cap_cmim w=10u l=10u
XLB B_P B_N VSS inductor2 w=6u s=2.1u d=145u nr_r=2 lead=4.25u
XCB1 B_P B_N cap_cmim w=10u l=10u
XCB2 B_N B_P cap_cmim w=10u l=10u
.ends spiral_pair
