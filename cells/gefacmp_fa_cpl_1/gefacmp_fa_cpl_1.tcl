# CPL full adder, 23 sites.
# N strips, gate nets between the contacts:
#   A |B| HN |B_N| A_N |B| H |B_N| A |HN| CXN |H| CI
#   CO_N |CXN| VSS |CX| CO
#   A_N |HN| CX |H| CI_N |H| SXN |HN| CI |H| SX |HN| CI_N
#   S |SX| VSS |SXN| S_N
# P strips: the inverters over their N halves, and three keeper pairs
#   H |HN| VDD |H| HN, CXN |CX| VDD |CXN| CX and SXN |SX| VDD |SXN| SX
# over the last two gates of the first strip and two pairs of gates of
# the third, whose N and P halves are cut apart where their nets differ.
# Four Metal1 rows in the channel carry the gate nets (H, HN, then the
# keeper and inverter gates, B and B_N); every drain that leaves its strip
# does so on a Metal2 riser. A and CI join along their N strip on Metal1
# over the N contacts, A_N and CI_N on Metal2 over the VSS rail.

source [file join [file dirname [info script]] .. .. layout gefacmp.tcl]
gefacmp::start gefacmp_fa_cpl_1 23
namespace import gefacmp::rect gefacmp::cut gefacmp::via1

set row(H) 1.42
set row(HN) 1.79
set row(3) 2.16
set row(4) 2.64
set low 0.62
set pvia 3.15

# diffusion
foreach {x0 x1} {0.105 3.575 3.84 5.16 5.37 9.005 9.27 10.59} {
    rect ndiff $x0 0.48 $x1 1.14
}
foreach {x0 x1} {3.84 5.16 9.27 10.59} {
    rect pdiff $x0 2.90 $x1 3.30
}
# keepers are 0.15 um wide, flared to 0.30 um at each contact
foreach {x0 x1 contacts} {2.09 3.63 {2.24 2.86 3.48} 5.37 6.91 {5.52 6.14 6.76} 7.52 9.06 {7.67 8.29 8.91}} {
    rect pdiff $x0 3.15 $x1 3.30
    foreach x $contacts {
        rect pdiff [expr {$x - 0.15}] 3.00 [expr {$x + 0.15}] 3.30
    }
}

# poly: columns, keeper gates and contact pads
proc column {x y0 y1 {half 0.065}} {
    rect poly [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}
proc pad {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut pc $x $y
    rect metal1 [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}
# N only: B, B_N, and the pass gates under no keeper
foreach {x y} [list 0.51 $row(4) 1.02 $row(3) 1.53 $row(4) 2.04 $row(3) \
                   6.96 $row(H) 7.47 $row(HN)] {
    column $x 0.30 $y
    pad $x $y
}
# split: the N half on H or HN, the keeper gate above it
foreach {x ny py} [list 5.83 $row(HN) $row(4) 6.45 $row(H) $row(3) \
                      7.98 $row(H) $row(3) 8.60 $row(HN) $row(4)] {
    column $x 0.30 $ny
    pad $x $ny
    column $x $py 3.48 0.09
    pad $x $py
}
# whole columns: the H keepers over their pass devices, then the inverters
foreach {x y} [list 2.55 $row(HN) 3.17 $row(H)] {
    column $x 0.30 2.95
    column $x 2.95 3.48 0.09
    pad $x $y
}
foreach {x y} [list 4.245 $row(3) 4.755 $row(4)] {
    column $x 0.30 3.48
    pad $x $y
}
# the sum inverters' pads sit left of their columns, clear of each other
# and of S_N's bar, and the last one's Metal1 ends on the row
column 9.675 0.30 3.48
pad 9.55 $row(3)
column 10.185 0.30 3.48
pad 10.10 $row(4)
rect metal1 10.02 [expr {$row(4) - 0.13}] 10.18 [expr {$row(4) + 0.13}]

# N contacts
proc ncut {x ys} {
    foreach y $ys {
        cut ndc $x $y
    }
}
# lower cut only, with a Via1 for a riser
proc nlow {x} {
    ncut $x 0.63
    rect metal1 [expr {$x - 0.16}] 0.42 [expr {$x + 0.16}] 0.725
    via1 $x $::low
    rect metal2 [expr {$x - 0.145}] 0.515 [expr {$x + 0.145}] 0.725
}
# both cuts, Metal1 up to the strip's top
proc nbar {x} {
    ncut $x {0.63 0.99}
    rect metal1 [expr {$x - 0.08}] 0.50 [expr {$x + 0.08}] 1.12
}
proc nvss {x} {
    ncut $x 0.63
    rect metal1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.71
}
# P contacts
proc pvdd {x} {
    cut pdc $x $::pvia
    rect metal1 [expr {$x - 0.13}] 3.07 [expr {$x + 0.13}] 3.78
}
proc pdrain {x} {
    cut pdc $x $::pvia
    rect metal1 [expr {$x - 0.13}] 2.99 [expr {$x + 0.13}] 3.35
    via1 $x $::pvia
    rect metal2 [expr {$x - 0.105}] 3.005 [expr {$x + 0.105}] 3.295
}
# a riser on Metal2 from y0 to y1, landing on a channel row at y1
proc riser {x y0 y1} {
    rect metal2 [expr {$x - 0.10}] [expr {min($y0, $y1)}] [expr {$x + 0.10}] [expr {max($y0, $y1)}]
}
# the Metal1 landing lies along its row, unless the row beside it is clear
proc land {x y {along x}} {
    via1 $x $y
    if {$along eq "x"} {
        rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    } else {
        rect metal1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    }
    rect metal2 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
}

# A and CI joined over their strips, on Metal1 above the lower cuts
foreach x {0.255 2.295 3.425 7.725} {
    nbar $x
}
rect metal1 0.175 0.91 2.375 1.12
rect metal1 3.345 0.91 7.805 1.12

# A_N and CI_N joined on Metal2 over the VSS rail
foreach x {1.275 5.52 6.705 8.855} {
    nlow $x
    riser $x 0.105 0.725
}
rect metal2 1.17 0.105 5.625 0.305
rect metal2 6.60 0.105 8.96 0.305

# rails
foreach x {4.50 9.93} {
    nvss $x
    pvdd $x
}
foreach x {2.86 6.14 8.29} {
    pvdd $x
}

# H and HN: drains of the H-gen strip and of the keepers, onto rows H and HN
nlow 1.785
riser 1.785 0.515 $row(H)
land 1.785 $row(H)
nlow 0.765
riser 0.765 0.515 $row(HN)
land 0.765 $row(HN)
pdrain 2.24
riser 2.24 $pvia $row(H)
land 2.24 $row(H)
pdrain 3.48
riser 3.48 $pvia $row(HN)
land 3.48 $row(HN)
rect metal1 1.64 [expr {$row(H) - 0.08}] 8.11 [expr {$row(H) + 0.08}]
rect metal1 1.64 [expr {$row(H) - 0.105}] 2.385 [expr {$row(H) + 0.105}]
rect metal1 0.62 [expr {$row(HN) - 0.08}] 8.73 [expr {$row(HN) + 0.08}]

# CXN on row 3, CX on row 4
nbar 2.86
nlow 2.86
riser 2.86 0.515 $row(3)
land 2.86 $row(3)
pdrain 5.52
riser 5.52 $pvia $row(3)
land 5.52 $row(3)
rect metal1 2.715 [expr {$row(3) - 0.08}] 6.58 [expr {$row(3) + 0.08}]
nlow 6.14
riser 6.14 0.515 $row(4)
land 6.14 $row(4)
pdrain 6.76
riser 6.76 $pvia $row(4)
land 6.76 $row(4)
rect metal1 4.625 [expr {$row(4) - 0.08}] 6.905 [expr {$row(4) + 0.08}]

# SX on row 3, SXN on row 4
nbar 8.29
nlow 8.29
riser 8.29 0.515 $row(3)
land 8.29 $row(3)
pdrain 8.91
riser 8.91 $pvia $row(3)
land 8.91 $row(3)
rect metal1 7.85 [expr {$row(3) - 0.08}] 9.68 [expr {$row(3) + 0.08}]
nlow 7.215
riser 7.215 0.515 $row(4)
land 7.215 $row(4) y
pdrain 7.67
riser 7.67 $pvia $row(4)
land 7.67 $row(4)
rect metal1 7.11 [expr {$row(4) - 0.08}] 10.18 [expr {$row(4) + 0.08}]

# B and B_N
rect metal1 0.38 [expr {$row(4) - 0.08}] 1.66 [expr {$row(4) + 0.08}]
rect metal1 0.89 [expr {$row(3) - 0.08}] 2.17 [expr {$row(3) + 0.08}]

# outputs: CO_N, CO and S rise on Metal2, S_N is a bar at the right
foreach x {3.99 5.01 9.42} {
    nlow $x
    riser $x 0.515 3.295
    pdrain $x
}
nbar 10.44
cut pdc 10.44 $pvia
rect metal1 10.36 0.50 10.52 3.28

# Via1 landings on the pins that have none
rect metal1 0.80 [expr {$row(4) - 0.105}] 1.09 [expr {$row(4) + 0.105}]
rect metal1 1.30 [expr {$row(3) - 0.105}] 1.59 [expr {$row(3) + 0.105}]
rect metal1 10.295 1.30 10.52 1.60

gefacmp::pin A 0.175 0.91 2.375 1.12 input signal
gefacmp::pin A_N 1.115 0.42 1.435 0.725 input signal
gefacmp::pin B 0.38 2.56 1.66 2.72 input signal
gefacmp::pin B_N 0.89 2.08 2.17 2.24 input signal
gefacmp::pin CI 3.345 0.91 7.805 1.12 input signal
gefacmp::pin CI_N 6.545 0.42 6.865 0.725 input signal
gefacmp::pin S 9.26 0.42 9.58 0.725 output signal
gefacmp::pin S_N 10.36 0.50 10.52 3.28 output signal
gefacmp::pin CO 4.85 0.42 5.17 0.725 output signal
gefacmp::pin CO_N 3.83 0.42 4.15 0.725 output signal

gefacmp::finish
quit -noprompt
