* Schematic of the merge test cases drawn by tests/cases/merge_lengths.py
.subckt merge_lengths D G S VSS
XM1 D G S VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XM2 D G S VSS sg13_lv_nmos w=1.2u l=0.26u ng=1
.ends merge_lengths

.subckt merge_same D G S VSS
XM1 D G S VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XM2 D G S VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
.ends merge_same
