* mirror adder, 28 transistors
* carry: CON = !(A B + CI (A + B)), CO = !CON
* sum:   SN = !(A B CI + CON (A + B + CI)), S = !SN
* every network device is W 0.64 um (N) or 0.72 um (P) at L 0.13 um

.SUBCKT gefacmp_fa_mirror_1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B

* carry, pull-down
MN1 N1 A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN2 CON B N1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN3 N2 A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN4 N2 B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN5 CON CI N2 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1

* carry, pull-up
MP1 P1 A VDD VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
MP2 CON B P1 VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
MP3 P2 A VDD VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
MP4 P2 B VDD VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
MP5 CON CI P2 VDD sg13_lv_pmos w=0.72u l=0.13u ng=1

* sum, pull-down
MN6 N3 A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN7 N3 B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN8 N3 CI VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN9 SN CON N3 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN10 N5 A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN11 N4 B N5 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN12 SN CI N4 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1

* sum, pull-up
MP6 P3 A VDD VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
MP7 P3 B VDD VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
MP8 P3 CI VDD VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
MP9 SN CON P3 VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
MP10 P5 A VDD VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
MP11 P4 B P5 VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
MP12 SN CI P4 VDD sg13_lv_pmos w=0.72u l=0.13u ng=1

* output inverters
MN13 CO CON VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP13 CO CON VDD VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
MN14 S SN VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP14 S SN VDD VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
.ENDS
