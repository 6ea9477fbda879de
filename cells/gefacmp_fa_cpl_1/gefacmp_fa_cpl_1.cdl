* CPL full adder, 26 transistors, dual-rail inputs and outputs
* H = A xor B on an nMOS pass pair, HN its complement
* sum: SX = H ? CI : CI_N, SXN = H ? CI_N : CI, S = !SX, S_N = !SXN
* carry: CX = H ? CI_N : A_N, CXN = H ? CI : A, CO = !CX, CO_N = !CXN
* the pass devices and the sum inverters' nMOS are W 0.66 um; the carry
* inverters' nMOS are W 0.90 um and every inverter pMOS W 0.40 um, since each
* stage is switched by the rail that falls through a pass device, and the
* rising rail needs only reach a low inverter threshold
* the cross-coupled keepers are W 0.15 um at L 0.15 um, longer than the
* 0.13 um minimum after the pass-transistor paper's longer restorer channels,
* so that a pass device overcomes the keeper it fights; on the extracted
* five-bit chain 0.18 um was about 8% slower in carry delay at the three
* corners tried (tt 1.20 V 27 C, ss 1.08 V -40 C and ss 1.08 V 125 C)

.SUBCKT gefacmp_fa_cpl_1 A A_N B B_N CI CI_N S S_N CO CO_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I CI:I CI_N:I S:O S_N:O CO:O CO_N:O VDD:B VSS:B

* H and HN
MN1 H B_N A VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
MN2 H B A_N VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
MN3 HN B_N A_N VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
MN4 HN B A VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
MP1 H HN VDD VDD sg13_lv_pmos w=0.15u l=0.15u ng=1
MP2 HN H VDD VDD sg13_lv_pmos w=0.15u l=0.15u ng=1

* sum
MN5 SX H CI VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
MN6 SX HN CI_N VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
MN7 SXN H CI_N VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
MN8 SXN HN CI VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
MP3 SX SXN VDD VDD sg13_lv_pmos w=0.15u l=0.15u ng=1
MP4 SXN SX VDD VDD sg13_lv_pmos w=0.15u l=0.15u ng=1
MN13 S SX VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
MP13 S SX VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
MN14 S_N SXN VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
MP14 S_N SXN VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1

* carry
MN9 CX H CI_N VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
MN10 CX HN A_N VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
MN11 CXN H CI VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
MN12 CXN HN A VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
MP5 CX CXN VDD VDD sg13_lv_pmos w=0.15u l=0.15u ng=1
MP6 CXN CX VDD VDD sg13_lv_pmos w=0.15u l=0.15u ng=1
MN15 CO CX VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1
MP15 CO CX VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
MN16 CO_N CXN VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1
MP16 CO_N CXN VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
.ENDS
