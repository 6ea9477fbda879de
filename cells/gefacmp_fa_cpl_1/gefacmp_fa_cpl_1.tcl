# CPL full adder, 24 sites, drawn carry first.
# N strips, gate nets between the contacts:
#   A |B| HN |B_N| A_N |B| H |B_N| A |HN| CXN |H| CI
#   CO |CX| VSS |CXN| CO_N
#   A_N |HN| CX |H| CI_N |H| SXN |HN| CI |H| SX |HN| CI_N
#   S |SX| VSS |SXN| S_N
# P strips: VDD |CX| CO, the carry keepers CXN |CX| VDD |CXN| CX over the
# carry inverters, CO_N |CXN| VDD, the H keepers HN |H| VDD |HN| H over two
# gates of the third strip, SX |SXN| VDD |SX| SXN, and the sum inverters.
# The carry inverters' P halves take their gates from the keeper columns
# on poly, so that CX and CXN stay within the carry devices.
# Four Metal1 rows in the channel carry H and HN, then the local nets;
# every drain that leaves its strip rises on Metal2. A and CI join along
# their N strips on Metal1, A_N and CI_N on Metal3 above their Via1 pads.

source [file join [file dirname [info script]] .. .. layout gefacmp.tcl]
gefacmp::start gefacmp_fa_cpl_1 24
namespace import gefacmp::rect gefacmp::cut gefacmp::via1 gefacmp::via2

set row(H) 1.42
set row(HN) 1.79
set row(3) 2.16
set row(4) 2.64
set low 0.62
set pvia 3.15

# diffusion; the carry inverters' N devices are 0.90 um wide
foreach {x0 x1} {0.105 3.465 5.295 8.825 9.945 11.265} {
    rect ndiff $x0 0.48 $x1 1.14
}
rect ndiff 3.675 0.48 5.085 1.38
foreach {x0 x1} {2.615 3.425 5.335 6.145 9.945 11.265} {
    rect pdiff $x0 2.90 $x1 3.30
}
# keepers are 0.15 um wide, flared to 0.30 um at each contact
foreach {x0 x1 contacts} {3.635 5.125 {3.785 4.38 4.975} 6.355 7.845 {6.505 7.10 7.695} \
                              8.255 9.735 {8.405 8.995 9.585}} {
    rect pdiff $x0 3.15 $x1 3.30
    foreach x $contacts {
        rect pdiff [expr {$x - 0.15}] 3.00 [expr {$x + 0.15}] 3.30
    }
}

# poly
proc column {x y0 y1 {half 0.065}} {
    rect poly [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}
proc pad {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut pc $x $y
    rect metal1 [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}
# N only
foreach {x y} [list 0.51 $row(4) 1.02 $row(3) 1.53 $row(4) 2.04 $row(3) 2.55 $row(HN) 3.06 $row(H) \
                   5.70 $row(HN) 6.21 $row(H) 7.91 $row(H) 8.42 $row(HN)] {
    column $x 0.30 $y
    pad $x $y
}
# whole columns: N device below, keeper of 0.15 um above; the carry
# columns widen where their poly branches leave them
proc keeper_column {x {from 2.95}} {
    column $x 0.30 $from
    column $x $from 3.48 0.075
}
foreach {x y px from} [list 4.08 $row(4) 4.18 2.70 4.68 $row(3) 4.68 2.70 \
                          6.80 $row(H) 6.80 2.95 7.40 $row(HN) 7.40 2.95] {
    keeper_column $x $from
    pad $px $y
}
# the carry inverters' P devices, fed on poly from the keeper columns
rect poly 2.955 2.70 4.145 2.83
column 3.02 2.70 3.48
rect poly 4.615 2.70 5.805 2.83
column 5.74 2.70 3.48
# the sum keepers stand clear of the N columns, so their gates are P only
column 8.70 [expr {$row(4) - 0.15}] 3.48 0.075
pad 8.70 $row(4)
column 9.29 [expr {$row(3) - 0.15}] 3.48 0.075
pad 9.29 $row(3)
# the sum inverters; the last pad sits left of its column, clear of S_N
column 10.35 0.30 3.48
pad 10.35 $row(3)
column 10.86 0.30 3.48
pad 10.775 $row(4)
rect metal1 10.695 [expr {$row(4) - 0.13}] 10.855 [expr {$row(4) + 0.13}]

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
proc ppad {x} {
    cut pdc $x $::pvia
    rect metal1 [expr {$x - 0.13}] 2.99 [expr {$x + 0.13}] 3.35
}
proc pdrain {x} {
    ppad $x
    via1 $x $::pvia
    rect metal2 [expr {$x - 0.105}] 3.005 [expr {$x + 0.105}] 3.295
}
# a drain that reaches the row below it on Metal1
proc pstub {x y} {
    cut pdc $x $::pvia
    rect metal1 [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] 3.35
}
proc riser {x y0 y1} {
    rect metal2 [expr {$x - 0.10}] [expr {min($y0, $y1)}] [expr {$x + 0.10}] [expr {max($y0, $y1)}]
}
# a Via1 onto a channel row, its Metal1 along the row
proc land {x y} {
    via1 $x $y
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    rect metal2 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
}
proc track {y x0 x1} {
    rect metal1 $x0 [expr {$y - 0.08}] $x1 [expr {$y + 0.08}]
}
# an N drain rising to its row, and a P drain falling to its row
proc rise {x y} {
    nlow $x
    riser $x 0.515 $y
    land $x $y
}
proc fall {x y} {
    pdrain $x
    riser $x $::pvia $y
    land $x $y
}

# A and CI joined over their strips, on Metal1 above the lower cuts
foreach x {0.255 2.295 3.315 7.655} {
    nbar $x
}
rect metal1 0.175 0.91 2.375 1.12
rect metal1 3.235 0.91 7.735 1.12

# A_N and CI_N joined on Metal3. Metal2 stays 0.355 um clear of the rail
# centres, where a power grid drops its via stacks onto the rails.
foreach x {1.275 5.445 6.465 8.675} {
    nlow $x
    via2 $x $low
    rect metal2 [expr {$x - 0.145}] 0.515 [expr {$x + 0.145}] 1.02
}
nbar 8.675
rect metal3 1.13 0.52 5.59 0.72
rect metal3 6.32 0.52 8.82 0.72

# rails
foreach x {4.38 10.605} {
    nvss $x
}
foreach x {2.765 4.38 5.995 7.10 8.995 10.605} {
    pvdd $x
}

# H and HN: drains of the first strip and of their keepers
rise 1.785 $row(H)
rise 0.765 $row(HN)
fall 7.695 $row(H)
fall 6.505 $row(HN)
track $row(H) 1.64 8.04
track $row(HN) 0.62 8.55

# CXN on row 3, CX on row 4
nbar 2.805
rise 2.805 $row(3)
pstub 3.785 $row(3)
track $row(3) 2.66 4.81
rise 5.955 $row(4)
pstub 4.975 $row(4)
track $row(4) 4.05 6.10

# SXN on row 4, SX on row 3 and up to its keeper on Metal2
rise 7.10 $row(4)
pstub 9.585 $row(4)
track $row(4) 6.955 10.855
nbar 8.165
nlow 8.165
riser 8.165 0.515 3.25
land 8.165 $row(3)
ppad 8.405
via1 8.405 $pvia
rect metal2 8.065 3.05 8.55 3.25
track $row(3) 8.02 10.48

# B and B_N
track $row(4) 0.38 1.66
track $row(3) 0.89 2.17

# outputs: CO and CO_N rise on Metal2 to their P devices beside the
# keepers, S rises straight, S_N is a bar at the right
foreach {x px} {3.825 3.275 4.935 5.485} {
    nlow $x
    riser $x 0.515 3.25
    ppad $px
    via1 $px $pvia
    rect metal2 [expr {min($x, $px) - 0.145}] 3.05 [expr {max($x, $px) + 0.145}] 3.25
}
nbar 10.095
nlow 10.095
riser 10.095 0.515 $pvia
pdrain 10.095
nbar 11.115
cut pdc 11.115 $pvia
rect metal1 11.035 0.50 11.195 3.28

# Via1 landings on the pins that have none
rect metal1 0.80 [expr {$row(4) - 0.105}] 1.09 [expr {$row(4) + 0.105}]
rect metal1 1.30 [expr {$row(3) - 0.105}] 1.59 [expr {$row(3) + 0.105}]
rect metal1 10.905 1.30 11.195 1.60

gefacmp::pin A 0.175 0.91 2.375 1.12 input signal
gefacmp::pin A_N 1.115 0.42 1.435 0.725 input signal
gefacmp::pin B 0.38 2.56 1.66 2.72 input signal
gefacmp::pin B_N 0.89 2.08 2.17 2.24 input signal
gefacmp::pin CI 3.235 0.91 7.735 1.12 input signal
gefacmp::pin CI_N 6.305 0.42 6.625 0.725 input signal
gefacmp::pin S 9.935 0.42 10.255 0.725 output signal
gefacmp::pin S_N 11.035 0.50 11.195 3.28 output signal
gefacmp::pin CO 3.665 0.42 3.985 0.725 output signal
gefacmp::pin CO_N 4.775 0.42 5.095 0.725 output signal

gefacmp::finish
quit -noprompt
