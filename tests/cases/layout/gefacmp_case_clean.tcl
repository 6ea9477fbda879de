# test case: a three-site frame with two Metal1 bars at exactly the 0.18 um of M1.b
source [file join [file dirname [info script]] .. .. .. layout gefacmp.tcl]
gefacmp::start gefacmp_case_clean 3
gefacmp::rect metal1 0.40 1.00 0.56 2.00
gefacmp::rect metal1 0.74 1.00 0.90 2.00
gefacmp::finish
quit -noprompt
