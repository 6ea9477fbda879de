* 12-transistor pass-transistor full adder, after the pass-transistor adder
* paper (Section III): Module I(c) gives H = A xor B and HBAR = !H, Module
* II(a) gives S = H xor CI, Module III gives CO = H ? CI : A
* HBAR is the paper's H'; ngspice stops on a quote in a node name
* the two restorers have their gates on VDD and pull H and CO towards VSS
* against the pass devices, so the cell draws a steady current through an
* input pin whenever H or CO is high; their lengths follow the paper's 3 and
* 4 times the minimum (0.39 um and 0.52 um) at the minimum width
* every pass pMOS is 1.0 um wide, so that H and CO stay above 90% of VDD
* against the restorers at every corner when the inputs are driven ideally;
* at 0.5 um H stood at 85 to 88% of VDD in a first sweep of this schematic

.SUBCKT gefacmp_fa_pt12_1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B

* module I(c): XOR pair, level restorer of H, inverter
MP1 H A B VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
MP2 H B A VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
MN1 H VDD VSS VSS sg13_lv_nmos w=0.15u l=0.39u ng=1
MP3 HBAR H VDD VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
MN2 HBAR H VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1

* module II(a): transmission-gate XOR
MP4 S H CI VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
MN3 S HBAR CI VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP5 S CI H VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
MN4 S CI HBAR VSS sg13_lv_nmos w=0.64u l=0.13u ng=1

* module III: carry mux and its level restorer
MP6 CO HBAR CI VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
MP7 CO H A VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
MN5 CO VDD VSS VSS sg13_lv_nmos w=0.15u l=0.52u ng=1
.ENDS
