* cut off before .ends
.subckt inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.72u l=0.13u
