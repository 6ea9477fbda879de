* five bits of the kit composition in a propagate chain: two xor2_1, and2_1, a21oi_1 and inv_1 a bit, A high and B low, the carry driven through two inv_1
.lib {models} mos_{process}
.temp {temp}
.include {netlist}
.include {inverter}
.option method=gear reltol=1e-4 chgtol=1e-16
.param vdd={vdd}

vdd vdd 0 {{vdd}}
va a 0 {{vdd}}
vb b 0 0
vci ci_s 0 pulse(0 {{vdd}} 0.2n 20p 20p 2n 4n)
xd1 ci_m ci_s vdd 0 sg13g2_inv_1
xd2 ci_0 ci_m vdd 0 sg13g2_inv_1

xh0 h0 a b vdd 0 sg13g2_xor2_1
xs0 s0 h0 ci_0 vdd 0 sg13g2_xor2_1
xg0 g0 a b vdd 0 sg13g2_and2_1
xc0 con0 h0 ci_0 g0 vdd 0 sg13g2_a21oi_1
xo0 ci_1 con0 vdd 0 sg13g2_inv_1
xh1 h1 a b vdd 0 sg13g2_xor2_1
xs1 s1 h1 ci_1 vdd 0 sg13g2_xor2_1
xg1 g1 a b vdd 0 sg13g2_and2_1
xc1 con1 h1 ci_1 g1 vdd 0 sg13g2_a21oi_1
xo1 ci_2 con1 vdd 0 sg13g2_inv_1
xh2 h2 a b vdd 0 sg13g2_xor2_1
xs2 s2 h2 ci_2 vdd 0 sg13g2_xor2_1
xg2 g2 a b vdd 0 sg13g2_and2_1
xc2 con2 h2 ci_2 g2 vdd 0 sg13g2_a21oi_1
xo2 ci_3 con2 vdd 0 sg13g2_inv_1
xh3 h3 a b vdd 0 sg13g2_xor2_1
xs3 s3 h3 ci_3 vdd 0 sg13g2_xor2_1
xg3 g3 a b vdd 0 sg13g2_and2_1
xc3 con3 h3 ci_3 g3 vdd 0 sg13g2_a21oi_1
xo3 ci_4 con3 vdd 0 sg13g2_inv_1
xh4 h4 a b vdd 0 sg13g2_xor2_1
xs4 s4 h4 ci_4 vdd 0 sg13g2_xor2_1
xg4 g4 a b vdd 0 sg13g2_and2_1
xc4 con4 h4 ci_4 g4 vdd 0 sg13g2_a21oi_1
xo4 ci_5 con4 vdd 0 sg13g2_inv_1
xl0 l0 s0 vdd 0 sg13g2_inv_1
xl1 l1 s1 vdd 0 sg13g2_inv_1
xl2 l2 s2 vdd 0 sg13g2_inv_1
xl3 l3 s3 vdd 0 sg13g2_inv_1
xl4 l4 s4 vdd 0 sg13g2_inv_1
xl5 l5 ci_5 vdd 0 sg13g2_inv_1

.control
tran 1p 4.1n
meas tran delay_rise trig v(ci_2) val={half} rise=1 targ v(ci_3) val={half} rise=1
meas tran delay_fall trig v(ci_2) val={half} fall=1 targ v(ci_3) val={half} fall=1
meas tran high find v(ci_5) at=1.95n
meas tran low find v(ci_5) at=4.05n
quit
.endc
.end
