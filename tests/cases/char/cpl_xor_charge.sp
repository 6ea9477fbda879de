* second simulation of the dual-rail CPL XOR at tt_1p20V_27C: charge into A and A_N while the pair
* rises and falls at the fastest slew, with B low and with B high, at 1 fF and 300 fF
.lib {models} mos_tt
.temp 27
.include {netlist}
.option method=gear reltol=1e-4 chgtol=1e-17

vdd vdd 0 1.2
vb0 b0 0 0
vbn0 bn0 0 1.2
vb1 b1 0 1.2
vbn1 bn1 0 0

x1 a1 an1 b0 bn0 y1 yn1 vdd 0 cpl_xor
va1 a1 0 pwl(0 0 1n 0 1.031n 1.2 11n 1.2 11.031n 0)
van1 an1 0 pwl(0 1.2 1n 1.2 1.031n 0 11n 0 11.031n 1.2)
cy1 y1 0 1f
cyn1 yn1 0 1f

x2 a2 an2 b0 bn0 y2 yn2 vdd 0 cpl_xor
va2 a2 0 pwl(0 0 1n 0 1.031n 1.2 11n 1.2 11.031n 0)
van2 an2 0 pwl(0 1.2 1n 1.2 1.031n 0 11n 0 11.031n 1.2)
cy2 y2 0 300f
cyn2 yn2 0 300f

x3 a3 an3 b1 bn1 y3 yn3 vdd 0 cpl_xor
va3 a3 0 pwl(0 0 1n 0 1.031n 1.2 11n 1.2 11.031n 0)
van3 an3 0 pwl(0 1.2 1n 1.2 1.031n 0 11n 0 11.031n 1.2)
cy3 y3 0 1f
cyn3 yn3 0 1f

x4 a4 an4 b1 bn1 y4 yn4 vdd 0 cpl_xor
va4 a4 0 pwl(0 0 1n 0 1.031n 1.2 11n 1.2 11.031n 0)
van4 an4 0 pwl(0 1.2 1n 1.2 1.031n 0 11n 0 11.031n 1.2)
cy4 y4 0 300f
cyn4 yn4 0 300f

.control
tran 2p 20n 0 2p
meas tran q_a_1_rise integ i(va1) from=1n to=9.03n
meas tran before_a_1_rise find i(va1) at=0.99n
meas tran after_a_1_rise find i(va1) at=9.03n
let a_1_rise = -q_a_1_rise + before_a_1_rise*15.5p + after_a_1_rise*(8.030n - 15.5p)
print a_1_rise
meas tran q_an_1_rise integ i(van1) from=1n to=9.03n
meas tran before_an_1_rise find i(van1) at=0.99n
meas tran after_an_1_rise find i(van1) at=9.03n
let an_1_rise = -q_an_1_rise + before_an_1_rise*15.5p + after_an_1_rise*(8.030n - 15.5p)
print an_1_rise
meas tran q_a_2_rise integ i(va2) from=1n to=9.03n
meas tran before_a_2_rise find i(va2) at=0.99n
meas tran after_a_2_rise find i(va2) at=9.03n
let a_2_rise = -q_a_2_rise + before_a_2_rise*15.5p + after_a_2_rise*(8.030n - 15.5p)
print a_2_rise
meas tran q_an_2_rise integ i(van2) from=1n to=9.03n
meas tran before_an_2_rise find i(van2) at=0.99n
meas tran after_an_2_rise find i(van2) at=9.03n
let an_2_rise = -q_an_2_rise + before_an_2_rise*15.5p + after_an_2_rise*(8.030n - 15.5p)
print an_2_rise
meas tran q_a_3_rise integ i(va3) from=1n to=9.03n
meas tran before_a_3_rise find i(va3) at=0.99n
meas tran after_a_3_rise find i(va3) at=9.03n
let a_3_rise = -q_a_3_rise + before_a_3_rise*15.5p + after_a_3_rise*(8.030n - 15.5p)
print a_3_rise
meas tran q_an_3_rise integ i(van3) from=1n to=9.03n
meas tran before_an_3_rise find i(van3) at=0.99n
meas tran after_an_3_rise find i(van3) at=9.03n
let an_3_rise = -q_an_3_rise + before_an_3_rise*15.5p + after_an_3_rise*(8.030n - 15.5p)
print an_3_rise
meas tran q_a_4_rise integ i(va4) from=1n to=9.03n
meas tran before_a_4_rise find i(va4) at=0.99n
meas tran after_a_4_rise find i(va4) at=9.03n
let a_4_rise = -q_a_4_rise + before_a_4_rise*15.5p + after_a_4_rise*(8.030n - 15.5p)
print a_4_rise
meas tran q_an_4_rise integ i(van4) from=1n to=9.03n
meas tran before_an_4_rise find i(van4) at=0.99n
meas tran after_an_4_rise find i(van4) at=9.03n
let an_4_rise = -q_an_4_rise + before_an_4_rise*15.5p + after_an_4_rise*(8.030n - 15.5p)
print an_4_rise
meas tran q_a_1_fall integ i(va1) from=11n to=19.03n
meas tran before_a_1_fall find i(va1) at=10.99n
meas tran after_a_1_fall find i(va1) at=19.03n
let a_1_fall = -q_a_1_fall + before_a_1_fall*15.5p + after_a_1_fall*(8.030n - 15.5p)
print a_1_fall
meas tran q_an_1_fall integ i(van1) from=11n to=19.03n
meas tran before_an_1_fall find i(van1) at=10.99n
meas tran after_an_1_fall find i(van1) at=19.03n
let an_1_fall = -q_an_1_fall + before_an_1_fall*15.5p + after_an_1_fall*(8.030n - 15.5p)
print an_1_fall
meas tran q_a_2_fall integ i(va2) from=11n to=19.03n
meas tran before_a_2_fall find i(va2) at=10.99n
meas tran after_a_2_fall find i(va2) at=19.03n
let a_2_fall = -q_a_2_fall + before_a_2_fall*15.5p + after_a_2_fall*(8.030n - 15.5p)
print a_2_fall
meas tran q_an_2_fall integ i(van2) from=11n to=19.03n
meas tran before_an_2_fall find i(van2) at=10.99n
meas tran after_an_2_fall find i(van2) at=19.03n
let an_2_fall = -q_an_2_fall + before_an_2_fall*15.5p + after_an_2_fall*(8.030n - 15.5p)
print an_2_fall
meas tran q_a_3_fall integ i(va3) from=11n to=19.03n
meas tran before_a_3_fall find i(va3) at=10.99n
meas tran after_a_3_fall find i(va3) at=19.03n
let a_3_fall = -q_a_3_fall + before_a_3_fall*15.5p + after_a_3_fall*(8.030n - 15.5p)
print a_3_fall
meas tran q_an_3_fall integ i(van3) from=11n to=19.03n
meas tran before_an_3_fall find i(van3) at=10.99n
meas tran after_an_3_fall find i(van3) at=19.03n
let an_3_fall = -q_an_3_fall + before_an_3_fall*15.5p + after_an_3_fall*(8.030n - 15.5p)
print an_3_fall
meas tran q_a_4_fall integ i(va4) from=11n to=19.03n
meas tran before_a_4_fall find i(va4) at=10.99n
meas tran after_a_4_fall find i(va4) at=19.03n
let a_4_fall = -q_a_4_fall + before_a_4_fall*15.5p + after_a_4_fall*(8.030n - 15.5p)
print a_4_fall
meas tran q_an_4_fall integ i(van4) from=11n to=19.03n
meas tran before_an_4_fall find i(van4) at=10.99n
meas tran after_an_4_fall find i(van4) at=19.03n
let an_4_fall = -q_an_4_fall + before_an_4_fall*15.5p + after_an_4_fall*(8.030n - 15.5p)
print an_4_fall
quit
.endc
.end
