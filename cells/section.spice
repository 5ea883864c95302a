* section: the through path's 90 degree low-pass pi, one spiral in each line and a
* MIM across the lines at each end; sizes from the sizer's wide output (make size)
.subckt section IN_P IN_N OUT_P OUT_N VSS
XLSP IN_P OUT_P VSS inductor2 w=6u s=2.1u d=114.77u nr_r=2 lead=4.25u
XLSN IN_N OUT_N VSS inductor2 w=6u s=2.1u d=114.77u nr_r=2 lead=4.25u
XCS1 IN_P IN_N cap_cmim w=11.32u l=11.32u
XCS2 OUT_P OUT_N cap_cmim w=11.32u l=11.32u
.ends section
