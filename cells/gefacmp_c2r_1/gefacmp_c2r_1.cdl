* C-element with active-low reset, 16 transistors
* QN = !maj(A, B, QI) while RESET_B is high, Q = !QN and QI = !QN
* the hold stacks read QI from an inverter of their own, so that neither the hold
* nor the shortest reset pulse depends on the load on Q
* RESET_B low pulls QN high through MP6 and cuts QN off the pull-down (MN6),
* so the reset never fights the A-B stack; MN6 sits on top, so that while the
* reset is held the stack below it is tied to VSS rather than left floating
* every device is W 0.64 um (N) or 0.72 um (P) at L 0.13 um

.SUBCKT gefacmp_c2r_1 A B RESET_B Q VDD VSS
*.PININFO A:I B:I RESET_B:I Q:O VDD:B VSS:B

* pull-down, set when A and B are high, held while QI is high
MN6 QN RESET_B T VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN1 T A N1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN2 N1 B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN4 T A N2 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN5 T B N2 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN3 N2 QI VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1

* pull-up, cleared when A and B are low, held while QI is low
MP6 QN RESET_B VDD VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
MP1 P1 A VDD VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
MP2 QN B P1 VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
MP4 P2 A VDD VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
MP5 P2 B VDD VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
MP3 QN QI P2 VDD sg13_lv_pmos w=0.72u l=0.13u ng=1

* feedback and output inverters
MN7 QI QN VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP7 QI QN VDD VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
MN8 Q QN VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP8 Q QN VDD VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
.ENDS
