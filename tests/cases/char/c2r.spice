* test case: the port line of gefacmp_c2r_1 and nothing inside
.subckt gefacmp_c2r_1 A B RESET_B Q VDD VSS
.ends
