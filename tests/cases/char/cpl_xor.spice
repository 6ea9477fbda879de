* dual-rail CPL XOR for the characteriser's tests: A and A_N reach P and PN through nMOS pass devices,
* B and B_N drive gates only; the cross-coupled pMOS restore the high side, inverters drive Y and Y_N
* the pass devices of A_N are wider than those of A, so that the two rails of a pair differ in charge
.subckt cpl_xor A A_N B B_N Y Y_N VDD VSS
X0 A B_N P VSS sg13_lv_nmos ad=0.1664p pd=1.16u as=0.1216p ps=1.02u w=0.64u l=0.13u pre_layout=0
X1 A_N B P VSS sg13_lv_nmos ad=0.26p pd=1.52u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X2 A_N B_N PN VSS sg13_lv_nmos ad=0.26p pd=1.52u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X3 A B PN VSS sg13_lv_nmos ad=0.1664p pd=1.16u as=0.1216p ps=1.02u w=0.64u l=0.13u pre_layout=0
X4 P PN VDD VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X5 PN P VDD VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X6 Y PN VDD VDD sg13_lv_pmos ad=0.2448p pd=2.12u as=0.2448p ps=2.12u w=0.72u l=0.13u pre_layout=0
X7 Y PN VSS VSS sg13_lv_nmos ad=0.2176p pd=1.96u as=0.2176p ps=1.96u w=0.64u l=0.13u pre_layout=0
X8 Y_N P VDD VDD sg13_lv_pmos ad=0.2448p pd=2.12u as=0.2448p ps=2.12u w=0.72u l=0.13u pre_layout=0
X9 Y_N P VSS VSS sg13_lv_nmos ad=0.2176p pd=1.96u as=0.2176p ps=1.96u w=0.64u l=0.13u pre_layout=0
Cw0 A P 1.2e-16
Cw1 A_N PN 1.5e-16
Cw2 P VSS 3.1e-16
Cw3 PN VSS 3.4e-16
.ends
