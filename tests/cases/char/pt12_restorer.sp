* second simulation of the 12T adder at ss_1p08V_m40C: CO held high against its restorer, and CO falling
* from CI at the last load of the index and the next
.lib {models} mos_ss
.temp -40
.include {netlist}
.option method=gear reltol=1e-4 chgtol=1e-17

x1 a b ci s co vdd 0 gefacmp_fa_pt12_1
x2 a2 b2 ci2 s2 co2 vdd 0 gefacmp_fa_pt12_1
x3 a2 b2 ci2 s3 co3 vdd 0 gefacmp_fa_pt12_1
vdd vdd 0 1.08
va a 0 1.08
vb b 0 1.08
vci ci 0 0
cs s 0 1f
cco co 0 1f

* A high and B low: CO follows CI through MP6, then its restorer takes it to VSS
va2 a2 0 1.08
vb2 b2 0 0
vci2 ci2 0 pwl(0 1.08 1n 1.08 1.031n 0)
cs2 s2 0 1f
cco2 co2 0 180f
cs3 s3 0 1f
cco3 co3 0 300f

.control
op
let level = v(co)
let current = -i(va)
print level current
tran 2p 20n 0 2p
meas tran settle_180 when v(co2)=0.0216 fall=1
meas tran settle_300 when v(co3)=0.0216 fall=1
let after_180 = settle_180 - 1.0155n
let after_300 = settle_300 - 1.0155n
print after_180 after_300
quit
.endc
.end
