* second simulation of the mirror adder: CI to CO with A high and B low, and leakage with A and CI high
.lib {models} mos_tt
.temp 27
.include {netlist}
.option method=gear reltol=1e-4 chgtol=1e-17
.param ramp={{0.0966n/0.6}}

x1 a b ci s co vdd 0 gefacmp_fa_mirror_1
vdd vdd 0 1.2
va a 0 1.2
vb b 0 0
vci ci 0 pwl(0 0 1n 0 {{1n+ramp}} 1.2 6n 1.2 {{6n+ramp}} 0)
cs s 0 23.4f
cco co 0 23.4f

.control
tran 1p 11n 0 2p
meas tran in_rise when v(ci)=0.6 rise=1
meas tran out_rise when v(co)=0.6 rise=1
meas tran in_fall when v(ci)=0.6 fall=1
meas tran out_fall when v(co)=0.6 fall=1
let delay_rise = out_rise - in_rise
let delay_fall = out_fall - in_fall
print delay_rise delay_fall
alter vci dc=1.2
op
let leakage = -(i(vdd) + i(va) + i(vci))*1.2
print leakage
quit
.endc
.end
