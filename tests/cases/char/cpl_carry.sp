* second simulation of the CPL adder at tt_1p20V_27C: CI and CI_N to CO with A high and B low, the charge
* into CI and CI_N as the pair switches at the fastest slew, and leakage with A and CI high
.lib {models} mos_tt
.temp 27
.include {netlist}
.option method=gear reltol=1e-4 chgtol=1e-17
.param ramp={{0.0966n/0.6}} fast={{0.0186n/0.6}}

vdd vdd 0 1.2
vhi hi 0 1.2
vlo lo 0 0

x1 hi lo lo hi ci1 cin1 s1 sn1 co1 con1 vdd 0 gefacmp_fa_cpl_1
vci1 ci1 0 pwl(0 0 1n 0 {{1n+ramp}} 1.2 6n 1.2 {{6n+ramp}} 0)
vcin1 cin1 0 pwl(0 1.2 1n 1.2 {{1n+ramp}} 0 6n 0 {{6n+ramp}} 1.2)
cs1 s1 0 23.4f
csn1 sn1 0 23.4f
cco1 co1 0 23.4f
ccon1 con1 0 23.4f

* leakage with A and CI high, every source of its own
x0 a0 an0 b0 bn0 ci0 cin0 s0 sn0 co0 con0 vdd0 0 gefacmp_fa_cpl_1
vdd0 vdd0 0 1.2
va0 a0 0 1.2
van0 an0 0 0
vb0 b0 0 0
vbn0 bn0 0 1.2
vci0 ci0 0 1.2
vcin0 cin0 0 0

* the pair rises at 1 ns and falls at 18 ns, with A and B at A&!B, !A&B, !A&!B and A&B in copies 2 to 5
* at 1 fF and in copies 6 to 9 at 300 fF
x2 hi lo lo hi ci2 cin2 s2 sn2 co2 con2 vdd 0 gefacmp_fa_cpl_1
vci2 ci2 0 pwl(0 0 1n 0 {{1n+fast}} 1.2 18n 1.2 {{18n+fast}} 0)
vcin2 cin2 0 pwl(0 1.2 1n 1.2 {{1n+fast}} 0 18n 0 {{18n+fast}} 1.2)
cs2 s2 0 1f
csn2 sn2 0 1f
cco2 co2 0 1f
ccon2 con2 0 1f
x3 lo hi hi lo ci3 cin3 s3 sn3 co3 con3 vdd 0 gefacmp_fa_cpl_1
vci3 ci3 0 pwl(0 0 1n 0 {{1n+fast}} 1.2 18n 1.2 {{18n+fast}} 0)
vcin3 cin3 0 pwl(0 1.2 1n 1.2 {{1n+fast}} 0 18n 0 {{18n+fast}} 1.2)
cs3 s3 0 1f
csn3 sn3 0 1f
cco3 co3 0 1f
ccon3 con3 0 1f
x4 lo hi lo hi ci4 cin4 s4 sn4 co4 con4 vdd 0 gefacmp_fa_cpl_1
vci4 ci4 0 pwl(0 0 1n 0 {{1n+fast}} 1.2 18n 1.2 {{18n+fast}} 0)
vcin4 cin4 0 pwl(0 1.2 1n 1.2 {{1n+fast}} 0 18n 0 {{18n+fast}} 1.2)
cs4 s4 0 1f
csn4 sn4 0 1f
cco4 co4 0 1f
ccon4 con4 0 1f
x5 hi lo hi lo ci5 cin5 s5 sn5 co5 con5 vdd 0 gefacmp_fa_cpl_1
vci5 ci5 0 pwl(0 0 1n 0 {{1n+fast}} 1.2 18n 1.2 {{18n+fast}} 0)
vcin5 cin5 0 pwl(0 1.2 1n 1.2 {{1n+fast}} 0 18n 0 {{18n+fast}} 1.2)
cs5 s5 0 1f
csn5 sn5 0 1f
cco5 co5 0 1f
ccon5 con5 0 1f
x6 hi lo lo hi ci6 cin6 s6 sn6 co6 con6 vdd 0 gefacmp_fa_cpl_1
vci6 ci6 0 pwl(0 0 1n 0 {{1n+fast}} 1.2 18n 1.2 {{18n+fast}} 0)
vcin6 cin6 0 pwl(0 1.2 1n 1.2 {{1n+fast}} 0 18n 0 {{18n+fast}} 1.2)
cs6 s6 0 300f
csn6 sn6 0 300f
cco6 co6 0 300f
ccon6 con6 0 300f
x7 lo hi hi lo ci7 cin7 s7 sn7 co7 con7 vdd 0 gefacmp_fa_cpl_1
vci7 ci7 0 pwl(0 0 1n 0 {{1n+fast}} 1.2 18n 1.2 {{18n+fast}} 0)
vcin7 cin7 0 pwl(0 1.2 1n 1.2 {{1n+fast}} 0 18n 0 {{18n+fast}} 1.2)
cs7 s7 0 300f
csn7 sn7 0 300f
cco7 co7 0 300f
ccon7 con7 0 300f
x8 lo hi lo hi ci8 cin8 s8 sn8 co8 con8 vdd 0 gefacmp_fa_cpl_1
vci8 ci8 0 pwl(0 0 1n 0 {{1n+fast}} 1.2 18n 1.2 {{18n+fast}} 0)
vcin8 cin8 0 pwl(0 1.2 1n 1.2 {{1n+fast}} 0 18n 0 {{18n+fast}} 1.2)
cs8 s8 0 300f
csn8 sn8 0 300f
cco8 co8 0 300f
ccon8 con8 0 300f
x9 hi lo hi lo ci9 cin9 s9 sn9 co9 con9 vdd 0 gefacmp_fa_cpl_1
vci9 ci9 0 pwl(0 0 1n 0 {{1n+fast}} 1.2 18n 1.2 {{18n+fast}} 0)
vcin9 cin9 0 pwl(0 1.2 1n 1.2 {{1n+fast}} 0 18n 0 {{18n+fast}} 1.2)
cs9 s9 0 300f
csn9 sn9 0 300f
cco9 co9 0 300f
ccon9 con9 0 300f

.control
op
let leakage = -(i(vdd0)*1.2 + i(va0)*v(a0) + i(van0)*v(an0) + i(vb0)*v(b0) + i(vbn0)*v(bn0) + i(vci0)*v(ci0) + i(vcin0)*v(cin0))
print leakage
tran 2p 34.1n 0 2p
meas tran in_rise when v(ci1)=0.6 rise=1
meas tran out_rise when v(co1)=0.6 rise=1
meas tran in_fall when v(ci1)=0.6 fall=1
meas tran out_fall when v(co1)=0.6 fall=1
meas tran in_n_rise when v(cin1)=0.6 rise=1
meas tran in_n_fall when v(cin1)=0.6 fall=1
let delay_rise = out_rise - in_rise
let delay_fall = out_fall - in_fall
let delay_n_rise = out_rise - in_n_fall
let delay_n_fall = out_fall - in_n_rise
print delay_rise delay_fall delay_n_rise delay_n_fall
* each edge over char's window at the fastest slew (its ramp and 16 ns, less 1 ps), less the pin's
* steady current before the edge up to its 50% point and after it from there on
meas tran q_ci_2_rise integ i(vci2) from=1n to=17.03n
meas tran before_ci_2_rise find i(vci2) at=0.99n
meas tran after_ci_2_rise find i(vci2) at=17.03n
let ci_2_rise = -q_ci_2_rise + before_ci_2_rise*15.5p + after_ci_2_rise*(16.03n - 15.5p)
print ci_2_rise
meas tran q_cin_2_rise integ i(vcin2) from=1n to=17.03n
meas tran before_cin_2_rise find i(vcin2) at=0.99n
meas tran after_cin_2_rise find i(vcin2) at=17.03n
let cin_2_rise = -q_cin_2_rise + before_cin_2_rise*15.5p + after_cin_2_rise*(16.03n - 15.5p)
print cin_2_rise
meas tran q_ci_3_rise integ i(vci3) from=1n to=17.03n
meas tran before_ci_3_rise find i(vci3) at=0.99n
meas tran after_ci_3_rise find i(vci3) at=17.03n
let ci_3_rise = -q_ci_3_rise + before_ci_3_rise*15.5p + after_ci_3_rise*(16.03n - 15.5p)
print ci_3_rise
meas tran q_cin_3_rise integ i(vcin3) from=1n to=17.03n
meas tran before_cin_3_rise find i(vcin3) at=0.99n
meas tran after_cin_3_rise find i(vcin3) at=17.03n
let cin_3_rise = -q_cin_3_rise + before_cin_3_rise*15.5p + after_cin_3_rise*(16.03n - 15.5p)
print cin_3_rise
meas tran q_ci_4_rise integ i(vci4) from=1n to=17.03n
meas tran before_ci_4_rise find i(vci4) at=0.99n
meas tran after_ci_4_rise find i(vci4) at=17.03n
let ci_4_rise = -q_ci_4_rise + before_ci_4_rise*15.5p + after_ci_4_rise*(16.03n - 15.5p)
print ci_4_rise
meas tran q_cin_4_rise integ i(vcin4) from=1n to=17.03n
meas tran before_cin_4_rise find i(vcin4) at=0.99n
meas tran after_cin_4_rise find i(vcin4) at=17.03n
let cin_4_rise = -q_cin_4_rise + before_cin_4_rise*15.5p + after_cin_4_rise*(16.03n - 15.5p)
print cin_4_rise
meas tran q_ci_5_rise integ i(vci5) from=1n to=17.03n
meas tran before_ci_5_rise find i(vci5) at=0.99n
meas tran after_ci_5_rise find i(vci5) at=17.03n
let ci_5_rise = -q_ci_5_rise + before_ci_5_rise*15.5p + after_ci_5_rise*(16.03n - 15.5p)
print ci_5_rise
meas tran q_cin_5_rise integ i(vcin5) from=1n to=17.03n
meas tran before_cin_5_rise find i(vcin5) at=0.99n
meas tran after_cin_5_rise find i(vcin5) at=17.03n
let cin_5_rise = -q_cin_5_rise + before_cin_5_rise*15.5p + after_cin_5_rise*(16.03n - 15.5p)
print cin_5_rise
meas tran q_ci_6_rise integ i(vci6) from=1n to=17.03n
meas tran before_ci_6_rise find i(vci6) at=0.99n
meas tran after_ci_6_rise find i(vci6) at=17.03n
let ci_6_rise = -q_ci_6_rise + before_ci_6_rise*15.5p + after_ci_6_rise*(16.03n - 15.5p)
print ci_6_rise
meas tran q_cin_6_rise integ i(vcin6) from=1n to=17.03n
meas tran before_cin_6_rise find i(vcin6) at=0.99n
meas tran after_cin_6_rise find i(vcin6) at=17.03n
let cin_6_rise = -q_cin_6_rise + before_cin_6_rise*15.5p + after_cin_6_rise*(16.03n - 15.5p)
print cin_6_rise
meas tran q_ci_7_rise integ i(vci7) from=1n to=17.03n
meas tran before_ci_7_rise find i(vci7) at=0.99n
meas tran after_ci_7_rise find i(vci7) at=17.03n
let ci_7_rise = -q_ci_7_rise + before_ci_7_rise*15.5p + after_ci_7_rise*(16.03n - 15.5p)
print ci_7_rise
meas tran q_cin_7_rise integ i(vcin7) from=1n to=17.03n
meas tran before_cin_7_rise find i(vcin7) at=0.99n
meas tran after_cin_7_rise find i(vcin7) at=17.03n
let cin_7_rise = -q_cin_7_rise + before_cin_7_rise*15.5p + after_cin_7_rise*(16.03n - 15.5p)
print cin_7_rise
meas tran q_ci_8_rise integ i(vci8) from=1n to=17.03n
meas tran before_ci_8_rise find i(vci8) at=0.99n
meas tran after_ci_8_rise find i(vci8) at=17.03n
let ci_8_rise = -q_ci_8_rise + before_ci_8_rise*15.5p + after_ci_8_rise*(16.03n - 15.5p)
print ci_8_rise
meas tran q_cin_8_rise integ i(vcin8) from=1n to=17.03n
meas tran before_cin_8_rise find i(vcin8) at=0.99n
meas tran after_cin_8_rise find i(vcin8) at=17.03n
let cin_8_rise = -q_cin_8_rise + before_cin_8_rise*15.5p + after_cin_8_rise*(16.03n - 15.5p)
print cin_8_rise
meas tran q_ci_9_rise integ i(vci9) from=1n to=17.03n
meas tran before_ci_9_rise find i(vci9) at=0.99n
meas tran after_ci_9_rise find i(vci9) at=17.03n
let ci_9_rise = -q_ci_9_rise + before_ci_9_rise*15.5p + after_ci_9_rise*(16.03n - 15.5p)
print ci_9_rise
meas tran q_cin_9_rise integ i(vcin9) from=1n to=17.03n
meas tran before_cin_9_rise find i(vcin9) at=0.99n
meas tran after_cin_9_rise find i(vcin9) at=17.03n
let cin_9_rise = -q_cin_9_rise + before_cin_9_rise*15.5p + after_cin_9_rise*(16.03n - 15.5p)
print cin_9_rise
meas tran q_ci_2_fall integ i(vci2) from=18n to=34.03n
meas tran before_ci_2_fall find i(vci2) at=17.99n
meas tran after_ci_2_fall find i(vci2) at=34.03n
let ci_2_fall = -q_ci_2_fall + before_ci_2_fall*15.5p + after_ci_2_fall*(16.03n - 15.5p)
print ci_2_fall
meas tran q_cin_2_fall integ i(vcin2) from=18n to=34.03n
meas tran before_cin_2_fall find i(vcin2) at=17.99n
meas tran after_cin_2_fall find i(vcin2) at=34.03n
let cin_2_fall = -q_cin_2_fall + before_cin_2_fall*15.5p + after_cin_2_fall*(16.03n - 15.5p)
print cin_2_fall
meas tran q_ci_3_fall integ i(vci3) from=18n to=34.03n
meas tran before_ci_3_fall find i(vci3) at=17.99n
meas tran after_ci_3_fall find i(vci3) at=34.03n
let ci_3_fall = -q_ci_3_fall + before_ci_3_fall*15.5p + after_ci_3_fall*(16.03n - 15.5p)
print ci_3_fall
meas tran q_cin_3_fall integ i(vcin3) from=18n to=34.03n
meas tran before_cin_3_fall find i(vcin3) at=17.99n
meas tran after_cin_3_fall find i(vcin3) at=34.03n
let cin_3_fall = -q_cin_3_fall + before_cin_3_fall*15.5p + after_cin_3_fall*(16.03n - 15.5p)
print cin_3_fall
meas tran q_ci_4_fall integ i(vci4) from=18n to=34.03n
meas tran before_ci_4_fall find i(vci4) at=17.99n
meas tran after_ci_4_fall find i(vci4) at=34.03n
let ci_4_fall = -q_ci_4_fall + before_ci_4_fall*15.5p + after_ci_4_fall*(16.03n - 15.5p)
print ci_4_fall
meas tran q_cin_4_fall integ i(vcin4) from=18n to=34.03n
meas tran before_cin_4_fall find i(vcin4) at=17.99n
meas tran after_cin_4_fall find i(vcin4) at=34.03n
let cin_4_fall = -q_cin_4_fall + before_cin_4_fall*15.5p + after_cin_4_fall*(16.03n - 15.5p)
print cin_4_fall
meas tran q_ci_5_fall integ i(vci5) from=18n to=34.03n
meas tran before_ci_5_fall find i(vci5) at=17.99n
meas tran after_ci_5_fall find i(vci5) at=34.03n
let ci_5_fall = -q_ci_5_fall + before_ci_5_fall*15.5p + after_ci_5_fall*(16.03n - 15.5p)
print ci_5_fall
meas tran q_cin_5_fall integ i(vcin5) from=18n to=34.03n
meas tran before_cin_5_fall find i(vcin5) at=17.99n
meas tran after_cin_5_fall find i(vcin5) at=34.03n
let cin_5_fall = -q_cin_5_fall + before_cin_5_fall*15.5p + after_cin_5_fall*(16.03n - 15.5p)
print cin_5_fall
meas tran q_ci_6_fall integ i(vci6) from=18n to=34.03n
meas tran before_ci_6_fall find i(vci6) at=17.99n
meas tran after_ci_6_fall find i(vci6) at=34.03n
let ci_6_fall = -q_ci_6_fall + before_ci_6_fall*15.5p + after_ci_6_fall*(16.03n - 15.5p)
print ci_6_fall
meas tran q_cin_6_fall integ i(vcin6) from=18n to=34.03n
meas tran before_cin_6_fall find i(vcin6) at=17.99n
meas tran after_cin_6_fall find i(vcin6) at=34.03n
let cin_6_fall = -q_cin_6_fall + before_cin_6_fall*15.5p + after_cin_6_fall*(16.03n - 15.5p)
print cin_6_fall
meas tran q_ci_7_fall integ i(vci7) from=18n to=34.03n
meas tran before_ci_7_fall find i(vci7) at=17.99n
meas tran after_ci_7_fall find i(vci7) at=34.03n
let ci_7_fall = -q_ci_7_fall + before_ci_7_fall*15.5p + after_ci_7_fall*(16.03n - 15.5p)
print ci_7_fall
meas tran q_cin_7_fall integ i(vcin7) from=18n to=34.03n
meas tran before_cin_7_fall find i(vcin7) at=17.99n
meas tran after_cin_7_fall find i(vcin7) at=34.03n
let cin_7_fall = -q_cin_7_fall + before_cin_7_fall*15.5p + after_cin_7_fall*(16.03n - 15.5p)
print cin_7_fall
meas tran q_ci_8_fall integ i(vci8) from=18n to=34.03n
meas tran before_ci_8_fall find i(vci8) at=17.99n
meas tran after_ci_8_fall find i(vci8) at=34.03n
let ci_8_fall = -q_ci_8_fall + before_ci_8_fall*15.5p + after_ci_8_fall*(16.03n - 15.5p)
print ci_8_fall
meas tran q_cin_8_fall integ i(vcin8) from=18n to=34.03n
meas tran before_cin_8_fall find i(vcin8) at=17.99n
meas tran after_cin_8_fall find i(vcin8) at=34.03n
let cin_8_fall = -q_cin_8_fall + before_cin_8_fall*15.5p + after_cin_8_fall*(16.03n - 15.5p)
print cin_8_fall
meas tran q_ci_9_fall integ i(vci9) from=18n to=34.03n
meas tran before_ci_9_fall find i(vci9) at=17.99n
meas tran after_ci_9_fall find i(vci9) at=34.03n
let ci_9_fall = -q_ci_9_fall + before_ci_9_fall*15.5p + after_ci_9_fall*(16.03n - 15.5p)
print ci_9_fall
meas tran q_cin_9_fall integ i(vcin9) from=18n to=34.03n
meas tran before_cin_9_fall find i(vcin9) at=17.99n
meas tran after_cin_9_fall find i(vcin9) at=34.03n
let cin_9_fall = -q_cin_9_fall + before_cin_9_fall*15.5p + after_cin_9_fall*(16.03n - 15.5p)
print cin_9_fall
quit
.endc
.end
