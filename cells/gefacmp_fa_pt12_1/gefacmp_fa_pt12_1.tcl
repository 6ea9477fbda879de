# 12-transistor pass-transistor adder, 12 sites.
# Columns along the P strip, the N strip below it:
#   VDD |H| HBAR  ||  H |CI| S |H| CI |HBAR| CO |H| A |B| H |A| B
#   VSS |H| HBAR ...... |CI| S |HBAR| CI  ||  CO |VDD| VSS |VDD| H
# The restorers (the last two N gates) are long and narrow, and their
# gates reach VDD through a poly riser at the right side.
# H runs on Metal2 above the P contacts, HBAR and CI on Metal2 in the
# channel; S, CI, CO and HBAR cross the channel on Metal1.

source [file join [file dirname [info script]] .. .. layout gefacmp.tcl]
gefacmp::start gefacmp_fa_pt12_1 12
namespace import gefacmp::rect gefacmp::cut gefacmp::via1

# contact and gate columns
array set x {
    vdd 0.255 g1 0.51 hbar 0.765 h1 1.275 g3 1.53 s 1.815 g4 2.18 ci 2.545
    g5 2.80 co 3.055 g6 3.42 a 3.785 g7 4.04 h2 4.295 g8 4.55 b 4.805
}
# restorers: CO contact under the P contact of CO, gates 0.07 um from the
# flares that hold the contacts
set restorer_y 0.625
set l52 {3.275 3.795}
set l39 {4.235 4.625}
set vss_r 4.015
set h_r 4.845
set riser 5.40

proc column {x y0 y1} {
    rect poly [expr {$x - 0.065}] $y0 [expr {$x + 0.065}] $y1
}
proc pad {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut pc $x $y
}
# contacts on an N or P strip, with their Metal1 strip
proc ncontact {x {y0 0.50} {y1 1.10}} {
    cut ndc $x 0.63
    cut ndc $x 0.97
    rect metal1 [expr {$x - 0.08}] $y0 [expr {$x + 0.08}] $y1
}
proc pcontact {x {ys {2.60 3.05}} {y0 2.47} {y1 3.18}} {
    foreach y $ys {
        cut pdc $x $y
    }
    rect metal1 [expr {$x - 0.08}] $y0 [expr {$x + 0.08}] $y1
}
# via1 with its Metal1 and Metal2 landings, each long across (x) or along (y)
proc landing {x y {m1 y} {m2 y}} {
    foreach layer {metal1 metal2} dir [list $m1 $m2] {
        set side [expr {$layer eq "metal1" ? 0.105 : 0.10}]
        set end [expr {$layer eq "metal1" ? 0.215 : 0.145}]
        if {$dir eq "x"} {
            rect $layer [expr {$x - $end}] [expr {$y - $side}] [expr {$x + $end}] [expr {$y + $side}]
        } else {
            rect $layer [expr {$x - $side}] [expr {$y - $end}] [expr {$x + $side}] [expr {$y + $end}]
        }
    }
    via1 $x $y
}

# strips
rect ndiff 0.105 0.48 [expr {$x(ci) + 0.15}] 1.12
rect pdiff 0.105 2.58 0.915 3.30
rect pdiff 1.125 2.30 [expr {$x(b) + 0.15}] 3.30
rect ndiff 2.905 0.55 [expr {$h_r + 0.15}] 0.70
foreach cx [list $x(co) $vss_r $h_r] {
    rect ndiff [expr {$cx - 0.15}] 0.475 [expr {$cx + 0.15}] 0.775
}

# inverter of H, full column, gate contact left of the HBAR bar
column $x(g1) 0.30 3.48
pad 0.40 2.08
rect poly 0.25 1.93 $x(g1) 2.23
ncontact $x(vdd) 0 1.10
rect metal1 [expr {$x(vdd) - 0.13}] 0 [expr {$x(vdd) + 0.13}] 0.71
pcontact $x(vdd) {2.73 3.15} 2.60 3.78
ncontact $x(hbar) 0.50 3.23
pcontact $x(hbar) {2.73 3.15} 2.60 3.28

# CI gate, shared by MP5 and MN4
column $x(g3) 0.30 3.48
pad 1.45 1.75
rect poly 1.30 1.60 $x(g3) 1.90

# transmission gate: H above, HBAR below, HBAR carried on to MP6
column $x(g4) 2.15 3.48
pad $x(g4) 2.08
column $x(g4) 0.30 1.49
pad $x(g4) 1.34
rect poly $x(g4) 1.275 $x(g5) 1.405
column $x(g5) 1.275 3.48

# carry mux and XOR pair, P only
column $x(g6) 2.15 3.48
pad $x(g6) 2.08
column $x(g7) 1.80 3.48
pad 4.15 1.80
column $x(g8) 1.34 3.48
pad $x(g8) 1.34

# restorers, joined under the strip and tied to VDD at the riser
foreach range [list $l52 $l39] {
    lassign $range x0 x1
    rect poly $x0 0.22 $x1 0.88
}
rect poly [lindex $l52 0] 0.22 [expr {$riser + 0.065}] 0.35
column $riser 0.22 1.85
pad $riser 1.70
rect metal1 [expr {$riser - 0.08}] 1.57 [expr {$riser + 0.08}] 3.78

# S, CI and CO cross the channel on Metal1
ncontact $x(s) 0.50 3.18
pcontact $x(s)
ncontact $x(ci) 0.50 3.18
pcontact $x(ci)
cut ndc $x(co) $restorer_y
rect metal1 [expr {$x(co) - 0.08}] 0.495 [expr {$x(co) + 0.08}] 3.18
pcontact $x(co)

cut ndc $vss_r $restorer_y
rect metal1 [expr {$vss_r - 0.08}] 0 [expr {$vss_r + 0.08}] 0.755

# A and B cross inside the XOR pair on two channel tracks
pcontact $x(a) {2.60 3.05} 1.26 3.18
rect metal1 [expr {$x(a) - 0.08}] 1.26 [expr {$x(g8) + 0.13}] 1.42
pcontact $x(b) {2.60 3.05} 1.67 3.18
rect metal1 4.07 1.67 [expr {$x(b) + 0.08}] 1.83
rect metal1 4.07 1.67 4.23 1.93

# H on Metal2: both P contacts, three gates and the restorer
pcontact $x(h1)
pcontact $x(h2)
cut ndc $h_r $restorer_y
foreach {px py} [list 0.40 2.20 $x(g4) 2.35 $x(g6) 2.35] {
    rect metal1 [expr {$px - 0.105}] 1.95 [expr {$px + 0.105}] [expr {$py + 0.145}]
    landing $px $py
    rect metal2 [expr {$px - 0.10}] $py [expr {$px + 0.10}] 2.92
}
landing $x(h1) 2.82
landing $x(h2) 2.82
landing $h_r $restorer_y
rect metal2 [expr {$h_r - 0.10}] $restorer_y [expr {$h_r + 0.10}] 2.92
rect metal2 0.30 2.72 [expr {$h_r + 0.10}] 2.92

# HBAR to the transmission gate and CI to its gate, on Metal2
landing $x(hbar) 1.29 y x
landing $x(g4) 1.29 y x
rect metal2 $x(hbar) 1.19 $x(g4) 1.39
landing 1.45 1.75 y x
landing [expr {$x(ci) + 0.025}] 1.70 y x
rect metal2 1.45 1.60 [expr {$x(ci) + 0.025}] 1.80

# H and HBAR are named nets, since a planted fault cuts HBAR
foreach {net px py} [list H $x(h1) 3.0 HBAR $x(hbar) 1.0] {
    box values [expr {$px - 0.08}]um [expr {$py - 0.08}]um [expr {$px + 0.08}]um [expr {$py + 0.08}]um
    label $net c metal1
}

gefacmp::pin A [expr {$x(a) - 0.08}] 1.26 [expr {$x(a) + 0.08}] 3.18 input signal
gefacmp::pin B [expr {$x(b) - 0.08}] 1.67 [expr {$x(b) + 0.08}] 3.18 input signal
gefacmp::pin CI [expr {$x(ci) - 0.08}] 0.50 [expr {$x(ci) + 0.08}] 3.18 input signal
gefacmp::pin S [expr {$x(s) - 0.08}] 0.50 [expr {$x(s) + 0.08}] 3.18 output signal
gefacmp::pin CO [expr {$x(co) - 0.08}] 0.495 [expr {$x(co) + 0.08}] 3.18 output signal

gefacmp::finish
quit -noprompt
