* five gefacmp_fa_cpl_1 in a propagate chain: A high and B low at every bit, the carry pair driven through two inv_1 each
.lib {models} mos_{process}
.temp {temp}
.include {netlist}
.include {inverter}
.option method=gear reltol=1e-4 chgtol=1e-16
.param vdd={vdd}

vdd vdd 0 {{vdd}}
va a 0 {{vdd}}
van an 0 0
vb b 0 0
vbn bn 0 {{vdd}}
vci ci_s 0 pulse(0 {{vdd}} 0.2n 20p 20p 2n 4n)
vcin cin_s 0 pulse({{vdd}} 0 0.2n 20p 20p 2n 4n)
xd1 ci_m ci_s vdd 0 sg13g2_inv_1
xd2 ci_0 ci_m vdd 0 sg13g2_inv_1
xd3 cin_m cin_s vdd 0 sg13g2_inv_1
xd4 cin_0 cin_m vdd 0 sg13g2_inv_1

x0 a an b bn ci_0 cin_0 s0 sn0 ci_1 cin_1 vdd 0 gefacmp_fa_cpl_1
x1 a an b bn ci_1 cin_1 s1 sn1 ci_2 cin_2 vdd 0 gefacmp_fa_cpl_1
x2 a an b bn ci_2 cin_2 s2 sn2 ci_3 cin_3 vdd 0 gefacmp_fa_cpl_1
x3 a an b bn ci_3 cin_3 s3 sn3 ci_4 cin_4 vdd 0 gefacmp_fa_cpl_1
x4 a an b bn ci_4 cin_4 s4 sn4 ci_5 cin_5 vdd 0 gefacmp_fa_cpl_1
xl0 l0 s0 vdd 0 sg13g2_inv_1
xl1 l1 sn0 vdd 0 sg13g2_inv_1
xl2 l2 s1 vdd 0 sg13g2_inv_1
xl3 l3 sn1 vdd 0 sg13g2_inv_1
xl4 l4 s2 vdd 0 sg13g2_inv_1
xl5 l5 sn2 vdd 0 sg13g2_inv_1
xl6 l6 s3 vdd 0 sg13g2_inv_1
xl7 l7 sn3 vdd 0 sg13g2_inv_1
xl8 l8 s4 vdd 0 sg13g2_inv_1
xl9 l9 sn4 vdd 0 sg13g2_inv_1
xl10 l10 ci_5 vdd 0 sg13g2_inv_1
xl11 l11 cin_5 vdd 0 sg13g2_inv_1

.control
tran 1p 4.1n
meas tran delay_rise trig v(ci_2) val={half} rise=1 targ v(ci_3) val={half} rise=1
meas tran delay_fall trig v(ci_2) val={half} fall=1 targ v(ci_3) val={half} fall=1
meas tran high find v(ci_5) at=1.95n
meas tran low find v(ci_5) at=4.05n
quit
.endc
.end
