# Asymmetric C-element, B a plus input, 10 transistors, 8 sites.
# Gate order along both strips (N shown, P below it):
#   Q |QN| VSS |QN| QI  ||  N1 |B| VSS |QI| N1 |A| QN
#   Q |QN| VDD |QN| QI  ||  VDD |B| P1 |QI| QN |A| VDD

source [file join [file dirname [info script]] .. .. layout gefacmp.tcl]
gefacmp::start gefacmp_c2p_1 8
namespace import gefacmp::rect gefacmp::cut gefacmp::via1

set nlow 0.63
set nhigh 0.97
set plow 2.73
set phigh 3.15
array set track {B 1.68 QI 2.02 A 1.68}

gefacmp::inverter_pair

# gate columns of the C-element's stack, at a 0.51 um pitch
set gates {}
set x 2.09
foreach net {B QI A} {
    lappend gates [list $net $x]
    set x [expr {$x + 0.51}]
}
set contacts [list [expr {[lindex $gates 0 1] - 0.255}]]
foreach gate $gates {
    lappend contacts [expr {[lindex $gate 1] + 0.255}]
}
lassign $contacts c3 c4 c5 c6

rect ndiff 1.685 0.48 [expr {$c6 + 0.15}] 1.12
rect pdiff 1.685 2.58 [expr {$c6 + 0.15}] 3.30

foreach gate $gates {
    lassign $gate net x
    rect poly [expr {$x - 0.065}] 0.30 [expr {$x + 0.065}] 3.48
    set y $track($net)
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut pc $x $y
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
    set column($net) $x
}

# rails
cut ndc $c4 $nlow
rect metal1 [expr {$c4 - 0.13}] 0 [expr {$c4 + 0.13}] 0.71
foreach x [list $c3 $c6] {
    cut pdc $x $phigh
    rect metal1 [expr {$x - 0.13}] 3.07 [expr {$x + 0.13}] 3.78
}

# N1, the foot of A, joins the QI and B devices over the strip
foreach x [list $c3 $c5] {
    cut ndc $x $nhigh
}
rect metal1 [expr {$c3 - 0.13}] 0.89 [expr {$c5 + 0.13}] 1.05

# QN: the N contact goes up on Metal2 to the P contact between QI and A,
# and on to the inverters' gates
cut ndc $c6 $nhigh
rect metal1 [expr {$c6 - 0.16}] 0.78 [expr {$c6 + 0.16}] 1.08
via1 $c6 $nhigh
via1 $c6 $plow
rect metal2 [expr {$c6 - 0.10}] [expr {$nhigh - 0.145}] [expr {$c6 + 0.10}] [expr {$plow + 0.145}]
rect metal1 [expr {$c6 - 0.15}] 2.62 [expr {$c6 + 0.15}] 2.84
cut pdc $c5 $plow
rect metal1 1.535 2.28 1.795 2.81
rect metal1 1.535 2.65 [expr {$c6 + 0.15}] 2.81

# QI from its bar to the hold gate
rect metal1 1.195 1.94 [expr {$column(QI) + 0.13}] 2.10

# input landings, 0.18 um from each other and from QI
rect metal1 1.535 1.26 2.29 1.76
rect metal1 2.47 1.26 3.70 1.76

gefacmp::pin A 2.47 1.26 3.70 1.76 input signal
gefacmp::pin B 1.535 1.26 2.29 1.76 input signal
gefacmp::pin Q 0.175 0.50 0.335 3.28 output signal

gefacmp::finish
quit -noprompt
