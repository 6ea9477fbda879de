* the output is named Z, which the description does not know
.subckt inv A Z VDD VSS
XP Z A VDD VDD sg13_lv_pmos w=0.72u l=0.13u
XN Z A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
.ends
