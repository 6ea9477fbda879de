# test case: two Metal1 bars 0.175 um apart, just under the 0.18 um of M1.b
source [file join [file dirname [info script]] .. .. .. layout gefacmp.tcl]
gefacmp::start gefacmp_case_spacing 3
gefacmp::rect metal1 0.40 1.00 0.56 2.00
gefacmp::rect metal1 0.735 1.00 0.895 2.00
gefacmp::finish
quit -noprompt
