# Row frame, shapes and pins shared by the gefacmp layout scripts.
# Every coordinate is in um, with the origin at the lower left corner
# of the cell boundary.

namespace eval gefacmp {
    variable site_width 0.48
    variable row_height 3.78
    variable width 0
    variable sites 0
    variable cell ""
    namespace export rect cut via1 via2
}

proc gefacmp::rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# square cut of a contact type, centred on (x, y)
proc gefacmp::cut {type x y} {
    set half 0.08
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 region; Magic insets the 0.19 um cut by 0.005 um
proc gefacmp::via1 {x y} {
    rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

proc gefacmp::via2 {x y} {
    rect via2 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

proc gefacmp::start {cell sites} {
    variable site_width
    variable row_height
    variable width
    set gefacmp::cell $cell
    set gefacmp::sites $sites
    set width [expr {$sites * $site_width}]

    # the script is the source, so an old .mag must never be reopened
    file delete -force [file join $::env(GEFACMP_MAG) $cell.mag]
    load $cell -silent
    select top cell
    erase *

    property FIXED_BBOX "0 0 $width $row_height"
    property LEFclass CORE
    property LEFsite CoreSite
    property LEFsymmetry "X Y"
    property MASKHINTS_PSD "-0.07 1.76 [expr {$width + 0.07}] 3.60 -0.07 -0.18 [expr {$width + 0.07}] 0.18"

    frame
}

# wells, ties and rails, measured from the envelope of sg13g2_stdcell
proc gefacmp::frame {} {
    variable width
    variable row_height
    variable site_width
    variable sites
    set top $row_height

    rect nwell -0.24 1.75 [expr {$width + 0.24}] [expr {$top + 0.39}]

    rect psd 0 -0.15 $width 0.15
    rect nsd 0 [expr {$top - 0.15}] $width [expr {$top + 0.15}]
    for {set site 0} {$site < $sites} {incr site} {
        set x [expr {0.24 + $site * $site_width}]
        cut psc $x 0
        cut nsc $x $top
    }

    rect metal1 0 -0.22 $width 0.22
    rect metal1 0 [expr {$top - 0.22}] $width [expr {$top + 0.22}]
}

# Output and feedback inverters of a C-element, both gated by QN, at the
# left side: Q's bar at x 0.255, the rails' contacts at 0.765 and QI's bar
# at 1.275 on strips that end at 1.425. Both gates join on poly at y 2.36
# and take QN through one contact at x 1.665, clear of QI's bar.
proc gefacmp::inverter_pair {} {
    rect ndiff 0.105 0.48 1.425 1.12
    rect pdiff 0.105 2.58 1.425 3.30
    foreach x {0.51 1.02} {
        rect poly [expr {$x - 0.065}] 0.30 [expr {$x + 0.065}] 3.48
    }
    rect poly 0.445 2.21 1.815 2.51
    cut pc 1.665 2.36
    rect metal1 1.535 2.28 1.795 2.44

    cut ndc 0.765 0.63
    rect metal1 0.635 0 0.895 0.71
    cut pdc 0.765 3.15
    rect metal1 0.635 3.07 0.895 3.78

    foreach x {0.255 1.275} {
        foreach y {0.63 0.97} {
            cut ndc $x $y
        }
        foreach y {2.73 3.15} {
            cut pdc $x $y
        }
        rect metal1 [expr {$x - 0.08}] 0.50 [expr {$x + 0.08}] 3.28
    }
}

# pins are numbered in the order of their calls
proc gefacmp::pin {name x0 y0 x1 y1 class use} {
    variable pins
    lappend pins($gefacmp::cell) $name
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c metal1
    port make [llength $pins($gefacmp::cell)]
    port class $class
    port use $use
}

proc gefacmp::finish {} {
    variable cell
    variable width
    variable row_height

    # rails are the last ports, as in the CDL
    pin VDD 0 [expr {$row_height - 0.22}] $width [expr {$row_height + 0.22}] inout power
    pin VSS 0 -0.22 $width 0.22 inout ground

    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    if {![string is integer -strict $count]} {
        puts stderr "$cell: Magic's DRC count is not a number: '$count'"
        quit -noprompt
    }
    if {$count > 0} {
        puts stderr "$cell: Magic finds $count DRC errors"
        foreach {rule boxes} [drc listall why] {
            puts stderr "  $rule ([llength $boxes])"
        }
        quit -noprompt
    }
    gds write [file join $::env(GEFACMP_GDS) $cell.gds]
    save [file join $::env(GEFACMP_MAG) $cell.mag]
    puts "$cell: written"
}
