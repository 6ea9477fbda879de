# C-element with reset, 16 transistors, 11 sites.
# Gate order along both strips (N shown, P below it):
#   Q |QN| VSS |QN| QI  ||  N2 |B| T |A| N2 |QI| VSS |B| N1 |A| T |RESET_B| QN
#   Q |QN| VDD |QN| QI  ||  P2 |B| VDD |A| P2 |QI| QN |B| P1 |A| VDD |RESET_B| QN

source [file join [file dirname [info script]] .. .. layout gefacmp.tcl]
gefacmp::start gefacmp_c2r_1 11
namespace import gefacmp::rect gefacmp::cut gefacmp::via1

set nlow 0.63
set nhigh 0.97
set plow 2.73
set phigh 3.15
array set track {B 1.34 A 1.68 RESET_B 1.68 QI 2.02}

gefacmp::inverter_pair

# gate columns of the C-element's stacks, at a 0.51 um pitch
set gates {}
set x 2.09
foreach net {B A QI B A RESET_B} {
    lappend gates [list $net $x]
    set x [expr {$x + 0.51}]
}
set contacts [list [expr {[lindex $gates 0 1] - 0.255}]]
foreach gate $gates {
    lappend contacts [expr {[lindex $gate 1] + 0.255}]
}
lassign $contacts c3 c4 c5 c6 c7 c8 c9

rect ndiff 1.685 0.48 [expr {$c9 + 0.15}] 1.12
rect pdiff 1.685 2.58 [expr {$c9 + 0.15}] 3.30

foreach gate $gates {
    lassign $gate net x
    rect poly [expr {$x - 0.065}] 0.30 [expr {$x + 0.065}] 3.48
    set y $track($net)
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut pc $x $y
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
    lappend columns($net) $x
}

# rails
cut ndc $c6 $nlow
rect metal1 [expr {$c6 - 0.13}] 0 [expr {$c6 + 0.13}] 0.71
foreach x [list $c4 $c8] {
    cut pdc $x $phigh
    rect metal1 [expr {$x - 0.13}] 3.07 [expr {$x + 0.13}] 3.78
}

# N2 and P2, the hold stacks: N2 under the strip, P2 along its lower row
foreach x [list $c3 $c5] {
    cut ndc $x $nlow
    rect metal1 [expr {$x - 0.13}] 0.44 [expr {$x + 0.13}] 0.71
    cut pdc $x $plow
}
rect metal1 [expr {$c3 - 0.13}] 0.44 [expr {$c5 + 0.13}] 0.60
rect metal1 [expr {$c3 - 0.13}] 2.65 [expr {$c5 + 0.13}] 2.81

# T, below RESET_B, along the N strip's upper row; c7 needs no contact
foreach x [list $c4 $c8] {
    cut ndc $x $nhigh
}
rect metal1 [expr {$c4 - 0.13}] 0.89 [expr {$c8 + 0.13}] 1.05

# QN: the drains beside RESET_B on a bar at the side, the P contact
# between QI and B, and the inverters' gates, on one track
foreach y [list $nlow $nhigh] {
    cut ndc $c9 $y
}
foreach y [list $plow $phigh] {
    cut pdc $c9 $y
}
set bar [expr {$c9 + 0.105}]
rect metal1 [expr {$c9 - 0.13}] 0.55 [expr {$bar + 0.16}] 1.05
rect metal1 [expr {$c9 - 0.13}] 2.65 [expr {$bar + 0.16}] 3.23
rect metal1 $bar 0.55 [expr {$bar + 0.16}] 3.23
cut pdc $c6 $plow
rect metal1 [expr {$c6 - 0.13}] 2.28 [expr {$c6 + 0.13}] 2.81
rect metal1 1.535 2.28 [expr {$bar + 0.16}] 2.44

# QI from its bar to the hold gates
rect metal1 1.195 1.94 [expr {[lindex $columns(QI) 0] + 0.13}] 2.10

# gate tracks of A and B
foreach net {A B} {
    set xs [lsort -real $columns($net)]
    set y $track($net)
    rect metal1 [expr {[lindex $xs 0] - 0.13}] [expr {$y - 0.08}] [expr {[lindex $xs end] + 0.13}] [expr {$y + 0.08}]
}

# Via1 landings on A and B, clear of QI and of each other
rect metal1 [expr {[lindex $columns(QI) 0] + 0.31}] 1.60 [expr {[lindex [lsort -real $columns(A)] end] + 0.13}] 2.10
rect metal1 1.70 1.26 2.29 1.76

# RESET_B landing, 0.18 um from A, T, QN and the bar
set reset [lindex $columns(RESET_B) 0]
rect metal1 [expr {$reset - 0.20}] 1.23 [expr {$bar - 0.18}] 2.10

gefacmp::pin A [expr {[lindex [lsort -real $columns(A)] 0] - 0.13}] 1.60 [expr {[lindex [lsort -real $columns(A)] end] + 0.13}] 1.76 input signal
gefacmp::pin B [expr {[lindex [lsort -real $columns(B)] 0] - 0.13}] 1.26 [expr {[lindex [lsort -real $columns(B)] end] + 0.13}] 1.42 input signal
gefacmp::pin RESET_B [expr {$reset - 0.20}] 1.23 [expr {$bar - 0.18}] 2.10 input signal
gefacmp::pin Q 0.175 0.50 0.335 3.28 output signal

gefacmp::finish
quit -noprompt
