* test case: the port line of gefacmp_c2p_1 and nothing inside
.subckt gefacmp_c2p_1 A B Q VDD VSS
.ends
