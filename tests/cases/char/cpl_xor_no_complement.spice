* test case: the CPL XOR's port line without A_N
.subckt cpl_xor A B B_N Y Y_N VDD VSS
.ends
