* second simulation of the 12T adder: one input edge under the slowest ramp of the index, at the lightest load
.lib {models} mos_{process}
.temp {temp}
.include {netlist}
.option method=gear reltol=1e-6 chgtol=1e-18
.param ramp={{2.5074n/0.6}}

x1 a b ci s co vdd 0 gefacmp_fa_pt12_1
vdd vdd 0 {vdd}
va a 0 {a}
vb b 0 {b}
vci ci 0 {ci}
cs s 0 1f
cco co 0 1f

.control
tran 1p 12n 0 5p
meas tran input when v({pin})={half} {edge}=1
meas tran output when v({output})={half} {output_edge}=1
let delay = output - input
print delay
quit
.endc
.end
