* notch: two Q-enhanced tanks shunting the through path at two taps, a crossed Cp
* between them and the 90 degree section between the taps (architecture, section
* Block). Sizes from the sizer's wide output (make size); tests/notch.test holds
* them equal to it. The section's elements stand here at the top, as in
* cells/section.spice, so that the extraction names the four spirals as this file
* does (XLA, XLB, XLSP, XLSN) and one K file serves the schematic and the layout.
* IREF_A and IREF_B take the reference current of each pair cell until the bias
* cell exists (architecture, section Bias and trim).
.subckt notch IN_P IN_N OUT_P OUT_N IREF_A IREF_B VDD VSS

* tank A at the input tap
XLA TA_P TA_N VSS inductor2 w=6u s=2.1u d=145u nr_r=2 lead=4.25u
XCTA1 TA_P TA_N cap_cmim w=6u l=6u
XCTA2 TA_N TA_P cap_cmim w=6u l=6u
XPA TA_P TA_N IREF_A VDD VSS pair

* tank B at the output tap, the mirror of tank A
XLB TB_P TB_N VSS inductor2 w=6u s=2.1u d=145u nr_r=2 lead=4.25u
XCTB1 TB_P TB_N cap_cmim w=6u l=6u
XCTB2 TB_N TB_P cap_cmim w=6u l=6u
XPB TB_P TB_N IREF_B VDD VSS pair

* Cc, line to tank, at each tap
XCCAP IN_P TA_P cap_cmim w=10.43u l=10.43u
XCCAN IN_N TA_N cap_cmim w=10.43u l=10.43u
XCCBP OUT_P TB_P cap_cmim w=10.43u l=10.43u
XCCBN OUT_N TB_N cap_cmim w=10.43u l=10.43u

* Cp, crossed: TA_P to TB_N and TA_N to TB_P
XCP1 TA_P TB_N cap_cmim w=1.58u l=1.58u
XCP2 TA_N TB_P cap_cmim w=1.58u l=1.58u

* the section, as cells/section.spice
XLSP IN_P OUT_P VSS inductor2 w=6u s=2.1u d=114.77u nr_r=2 lead=4.25u
XLSN IN_N OUT_N VSS inductor2 w=6u s=2.1u d=114.77u nr_r=2 lead=4.25u
XCS1 IN_P IN_N cap_cmim w=11.32u l=11.32u
XCS2 OUT_P OUT_N cap_cmim w=11.32u l=11.32u
.ends notch
