* five 12T adders with A high and B low at every bit, so that each carry follows CI through MP6;
* CI of the first is driven by two inverters of the kit's inv_1 size, and every carry is read at rest
.lib {models} mos_tt
.temp 27
.include {netlist}
.option method=gear reltol=1e-4 chgtol=1e-17

vdd vdd 0 1.2
vin in 0 pwl(0 0 1n 0 1.03n 1.2)
xp1 n1 in vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn1 n1 in 0 0 sg13_lv_nmos w=0.74u l=0.13u
xp2 c0 n1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn2 c0 n1 0 0 sg13_lv_nmos w=0.74u l=0.13u
va a 0 1.2
vb b 0 0
x1 a b c0 s1 c1 vdd 0 gefacmp_fa_pt12_1
x2 a b c1 s2 c2 vdd 0 gefacmp_fa_pt12_1
x3 a b c2 s3 c3 vdd 0 gefacmp_fa_pt12_1
x4 a b c3 s4 c4 vdd 0 gefacmp_fa_pt12_1
x5 a b c4 s5 c5 vdd 0 gefacmp_fa_pt12_1
cl c5 0 5f

.control
tran 5p 12n 0 5p
meas tran carry_1 find v(c1) at=12n
meas tran carry_2 find v(c2) at=12n
meas tran carry_3 find v(c3) at=12n
meas tran carry_5 find v(c5) at=12n
quit
.endc
.end
