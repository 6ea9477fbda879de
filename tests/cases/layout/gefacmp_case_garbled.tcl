# test case: a script that stops on an unknown command before the cell is written
source [file join [file dirname [info script]] .. .. .. layout gefacmp.tcl]
gefacmp::start gefacmp_case_garbled 3
gefacmp::rectangle metal1 0.40 1.00 0.56 2.00
gefacmp::finish
quit -noprompt
