* asymmetric C-element, B is a plus input, 10 transistors
* QN = !(A (B + QI)), Q = !QN and QI = !QN: Q rises when A and B are high, falls when A is low
* the hold device reads QI from an inverter of its own, so that the hold does not
* depend on the load on Q
* every device is W 0.64 um (N) or 0.72 um (P) at L 0.13 um

.SUBCKT gefacmp_c2p_1 A B Q VDD VSS
*.PININFO A:I B:I Q:O VDD:B VSS:B

* pull-down, A next to QN: while A is low, edges of B only move N1 between
* VSS and its own level, so B draws the same energy whatever came before
MN1 QN A N1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN2 N1 QI VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN3 N1 B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1

* pull-up
MP1 QN A VDD VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
MP2 QN QI P1 VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
MP3 P1 B VDD VDD sg13_lv_pmos w=0.72u l=0.13u ng=1

* feedback and output inverters
MN4 QI QN VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP4 QI QN VDD VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
MN5 Q QN VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP5 Q QN VDD VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
.ENDS
