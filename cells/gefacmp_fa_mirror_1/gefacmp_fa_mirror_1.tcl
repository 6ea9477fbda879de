# 28-transistor mirror adder, 17 sites.
# Gate order along both strips (N shown; the P strip mirrors it on VDD):
#   CO |CON| VSS  ||  N2 |B| VSS |A| N2 |CI| CON |B| N1 |A| VSS
#   |A| N3 |B| VSS |CI| N3 |CON| SN |CI| N4 |B| N5 |A| VSS |SN| S

source [file join [file dirname [info script]] .. .. layout gefacmp.tcl]
gefacmp::start gefacmp_fa_mirror_1 17
namespace import gefacmp::rect gefacmp::cut gefacmp::via1

# strips, contact rows and gate tracks
set ndiff {0.48 1.12}
set pdiff {2.58 3.30}
set nlow 0.63
set nhigh 0.97
set plow 2.73
set phigh 3.15
array set track {CI 1.34 B 1.68 A 2.02 CON 2.36 SN 2.36}

# gate columns: net, centre, pad offset
set gates {{CON 0.51 0.20}}
set x 1.53
foreach net {B A CI B A A B CI CON CI B A SN} {
    lappend gates [list $net $x 0]
    set x [expr {$x + 0.51}]
}
# SN's contact moves 0.03 um in, so that S can keep 0.12 um from the side
lset gates end 2 -0.03

# diffusion strips, broken after the CO inverter
foreach {x0 x1} {0.105 0.915 1.125 8.055} {
    rect ndiff $x0 [lindex $ndiff 0] $x1 [lindex $ndiff 1]
    rect pdiff $x0 [lindex $pdiff 0] $x1 [lindex $pdiff 1]
}

# poly columns with their contact pads
foreach gate $gates {
    lassign $gate net x dx
    rect poly [expr {$x - 0.065}] 0.30 [expr {$x + 0.065}] 3.48
    set px [expr {$x + $dx}]
    set py $track($net)
    rect poly [expr {$px - 0.15}] [expr {$py - 0.15}] [expr {$px + 0.15}] [expr {$py + 0.15}]
    cut pc $px $py
    lappend columns($net) $px
}

# sources on the rails
proc tie_vss {x} {
    cut ndc $x $::nlow
    rect metal1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.71
}
proc tie_vdd {x} {
    cut pdc $x $::phigh
    rect metal1 [expr {$x - 0.13}] 3.07 [expr {$x + 0.13}] 3.78
}
foreach x {0.765 1.785 3.825 4.845 7.395} {
    tie_vss $x
    tie_vdd $x
}

# internal nodes of the propagate and sum networks
proc link {xa xb} {
    foreach x [list $xa $xb] {
        cut ndc $x $::nhigh
        cut pdc $x $::plow
    }
    rect metal1 [expr {$xa - 0.13}] 0.89 [expr {$xb + 0.13}] 1.05
    rect metal1 [expr {$xa - 0.13}] 2.65 [expr {$xb + 0.13}] 2.81
}
link 1.275 2.295
link 4.335 5.355

# CON and SN drains, joined across the gate contacts on Metal2
proc drain {x} {
    cut ndc $x $::nhigh
    cut pdc $x $::plow
    rect metal1 [expr {$x - 0.145}] 0.76 [expr {$x + 0.145}] 1.08
    via1 $x $::nhigh
    via1 $x $::plow
    rect metal2 [expr {$x - 0.10}] 0.825 [expr {$x + 0.10}] 2.875
}
drain 2.805
rect metal1 2.66 2.28 2.95 2.86
drain 5.865
rect metal1 5.72 2.62 6.01 2.84
rect metal1 5.72 2.65 7.70 2.81
rect metal1 7.54 2.23 7.70 2.81

# gate tracks
foreach net {CI B A CON} {
    set xs [lsort -real $columns($net)]
    set y $track($net)
    rect metal1 [expr {[lindex $xs 0] - 0.13}] [expr {$y - 0.08}] [expr {[lindex $xs end] + 0.13}] [expr {$y + 0.08}]
}

# outputs
foreach y [list $nlow $nhigh] {
    cut ndc 0.255 $y
    cut ndc 7.905 $y
}
foreach y [list $plow $phigh] {
    cut pdc 0.255 $y
}
cut pdc 7.905 $phigh
rect metal1 0.175 0.50 0.335 3.28
rect metal1 7.825 0.50 8.04 1.10
rect metal1 7.88 0.50 8.04 3.28
rect metal1 7.825 3.02 8.04 3.28

# Via1 landings on each pin, clear of the other tracks
rect metal1 1.295 1.575 1.585 1.785
rect metal1 3.215 1.21 3.505 1.42
rect metal1 6.095 1.94 6.385 2.15
rect metal1 0.175 1.30 0.625 1.90
rect metal1 7.45 1.10 8.04 1.75

gefacmp::pin A 1.91 1.94 7.27 2.10 input signal
gefacmp::pin B 1.40 1.60 6.76 1.76 input signal
gefacmp::pin CI 2.42 1.26 6.25 1.42 input signal
gefacmp::pin S 7.88 0.50 8.04 3.28 output signal
gefacmp::pin CO 0.175 0.50 0.335 3.28 output signal

gefacmp::finish
quit -noprompt
