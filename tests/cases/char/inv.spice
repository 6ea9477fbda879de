* an inverter for the characteriser's tests
.subckt inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.72u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
.ends
