* CPL full adder, 26 transistors, dual-rail inputs and outputs
* H = A xor B on an nMOS pass pair, HN its complement
* sum: SX = H ? CI : CI_N, SXN = H ? CI_N : CI, S = !SX, S_N = !SXN
* carry: CX = H ? CI_N : A_N, CXN = H ? CI : A, CO = !CX, CO_N = !CXN
* every nMOS is W 0.66 um; the output inverters' pMOS are W 0.40 um, since
* each stage is switched by the rail that falls through a pass device and the
* rising rail needs only reach the inverter's threshold
* the cross-coupled keepers are W 0.15 um at L 0.18 um, longer than minimum
* after the pass-transistor paper's longer restorer channels, so that a pass
* device always overcomes the keeper it fights; a schematic sweep of the
* five-bit chain found 0.18 um about 8% slower in carry delay than 0.13 um,
* while 0.26 um and a wider device were slower again

.SUBCKT gefacmp_fa_cpl_1 A A_N B B_N CI CI_N S S_N CO CO_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I CI:I CI_N:I S:O S_N:O CO:O CO_N:O VDD:B VSS:B

* H and HN
MN1 H B_N A VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
MN2 H B A_N VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
MN3 HN B_N A_N VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
MN4 HN B A VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
MP1 H HN VDD VDD sg13_lv_pmos w=0.15u l=0.18u ng=1
MP2 HN H VDD VDD sg13_lv_pmos w=0.15u l=0.18u ng=1

* sum
MN5 SX H CI VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
MN6 SX HN CI_N VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
MN7 SXN H CI_N VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
MN8 SXN HN CI VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
MP3 SX SXN VDD VDD sg13_lv_pmos w=0.15u l=0.18u ng=1
MP4 SXN SX VDD VDD sg13_lv_pmos w=0.15u l=0.18u ng=1
MN13 S SX VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
MP13 S SX VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
MN14 S_N SXN VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
MP14 S_N SXN VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1

* carry
MN9 CX H CI_N VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
MN10 CX HN A_N VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
MN11 CXN H CI VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
MN12 CXN HN A VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
MP5 CX CXN VDD VDD sg13_lv_pmos w=0.15u l=0.18u ng=1
MP6 CXN CX VDD VDD sg13_lv_pmos w=0.15u l=0.18u ng=1
MN15 CO CX VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
MP15 CO CX VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
MN16 CO_N CXN VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
MP16 CO_N CXN VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
.ENDS
