# Pin access of each gefacmp cell from Metal2, by the router's own
# pin access step.

# environment
foreach name {PDK_ROOT FLOW_HOME GEFACMP_LEFS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "pin access: $name is not set"
        exit 1
    }
}
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef
set tracks $::env(FLOW_HOME)/platforms/ihp-sg13g2/make_tracks.tcl
foreach {file variable} [list $kit/sg13g2_tech.lef PDK_ROOT $kit/sg13g2_stdcell.lef PDK_ROOT $tracks FLOW_HOME] {
    if {![file readable $file]} {
        puts stderr "pin access: no [file tail $file] at $file (check $variable)"
        exit 1
    }
}

read_lef $kit/sg13g2_tech.lef
read_lef $kit/sg13g2_stdcell.lef
set db [ord::get_db]
set tech [$db getTech]

# Magic writes the gate poly of every input into the LEF. The router
# merges all shapes near each via it tries, and with the poly the step
# took three times as long, so the LEF is read from a copy without the
# shapes of masterslice layers. A via from Metal1 to Metal2 never meets
# them, so the access points do not change.
set masterslice {}
foreach layer [$tech getLayers] {
    if {[$layer getType] eq "MASTERSLICE"} {
        lappend masterslice [$layer getName]
    }
}

proc read_without_masterslice {lef masterslice} {
    set channel [open $lef]
    set lines [split [read $channel] \n]
    close $channel
    set output [file tempfile copy gefacmp.lef]
    set skip 0
    set open 0
    foreach line $lines {
        set word [lindex [regexp -inline {\S+} $line] 0]
        if {$open} {
            set open [expr {[string first ";" $line] < 0}]
            continue
        }
        if {$word eq "LAYER"} {
            set skip [expr {[lindex [regexp -inline {LAYER\s+(\S+)} $line] 1] in $masterslice}]
            if {$skip} {
                continue
            }
        } elseif {$skip && $word in {RECT POLYGON PATH WIDTH}} {
            set open [expr {[string first ";" $line] < 0}]
            continue
        } else {
            set skip 0
        }
        puts $output $line
    }
    close $output
    set status [catch {read_lef $copy} message]
    file delete $copy
    if {$status} {
        puts stderr "pin access: cannot read $lef: $message"
        exit 1
    }
}

foreach lef $::env(GEFACMP_LEFS) {
    if {![file readable $lef]} {
        puts stderr "pin access: no LEF at $lef"
        exit 1
    }
    read_without_masterslice $lef $masterslice
}

set block [odb::dbBlock_create [odb::dbChip_create $db $tech] pins]
set site [[$db findMaster sg13g2_inv_1] getSite]
set row_height 3780
set site_width 480

set cells {}
foreach lib [$db getLibs] {
    foreach master [$lib getMasters] {
        if {[string match gefacmp_* [$master getName]]} {
            lappend cells $master
        }
    }
}
if {[llength $cells] == 0} {
    puts stderr "pin access: the LEF files hold no gefacmp cell"
    exit 1
}

# obstructions over pins
# The router still finds access points on a pin that an obstruction of
# the pin's own layer covers, so such a cell is refused here. An
# obstruction on a metal or cut layer may share an edge or a corner with
# a pin shape of its layer, but no area.
proc shapes {boxes} {
    set result {}
    foreach box $boxes {
        if {![$box isVia]} {
            lappend result [list [[$box getTechLayer] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
            continue
        }
        lassign [$box getViaXY] x y
        foreach part [[$box getTechVia] getBoxes] {
            lappend result [list [[$part getTechLayer] getName] \
                [expr {$x + [$part xMin]}] [expr {$y + [$part yMin]}] \
                [expr {$x + [$part xMax]}] [expr {$y + [$part yMax]}]]
        }
    }
    return $result
}

set covered 0
foreach master $cells {
    set obstructions [shapes [$master getObstructions]]
    foreach mterm [$master getMTerms] {
        set pin_shapes {}
        foreach mpin [$mterm getMPins] {
            lappend pin_shapes {*}[shapes [$mpin getGeometry]]
        }
        set layers {}
        foreach shape $pin_shapes {
            lassign $shape layer x0 y0 x1 y1
            foreach obstruction $obstructions {
                lassign $obstruction obstruction_layer ox0 oy0 ox1 oy1
                if {$obstruction_layer eq $layer && $layer ni $layers
                        && $x0 < $ox1 && $ox0 < $x1 && $y0 < $oy1 && $oy0 < $y1} {
                    lappend layers $layer
                }
            }
        }
        foreach layer $layers {
            puts "pin access: [$master getName]/[$mterm getName] lies under an obstruction on $layer"
            incr covered
        }
    }
}
if {$covered > 0} {
    puts "pin access: FAIL, pins under an obstruction: $covered"
    exit 1
}

# ORFS lays Metal2 tracks at 0.42 um, so a cell meets them at seven
# offsets (its site index modulo 7). Each cell is placed once at every
# offset, followed by sg13g2_xor2_1, in four rows: R0, MX, MY and R180.
# sg13g2_fill_1 pads the row up to the next offset, so that every copy
# abuts a kit cell on both sides whatever the cell's width.
set neighbour [$db findMaster sg13g2_xor2_1]
set filler [$db findMaster sg13g2_fill_1]
set count 0
set width 0
set rows {R0 R0 MX MX R0 MY MX R180}
set row 0
foreach master $cells {
    foreach {row_orient orient} $rows {
        set y [expr {$row_height * (1 + $row)}]
        set x 0
        set offsets {}
        for {set phase 0} {$phase < 7} {incr phase} {
            set pad [expr {($phase - $x / $site_width) % 7}]
            set parts [lrepeat $pad $filler]
            lappend parts $master $neighbour
            foreach part $parts {
                if {$part eq $master} {
                    lappend offsets [expr {$x / $site_width % 7}]
                }
                set inst [odb::dbInst_create $block $part i$count]
                $inst setOrient [expr {$part eq $master ? $orient : $row_orient}]
                $inst setLocation $x $y
                $inst setPlacementStatus PLACED
                foreach iterm [$inst getITerms] {
                    set mterm [$iterm getMTerm]
                    if {[$mterm getSigType] in {POWER GROUND}} {
                        continue
                    }
                    $iterm connect [odb::dbNet_create $block n${count}_[$mterm getName]]
                }
                set x [expr {$x + [$part getWidth]}]
                incr count
            }
        }
        puts "pin access: [$master getName] in $orient at offsets [lsort -integer $offsets]"
        lappend row_orients $row_orient
        set width [expr {max($width, $x)}]
        incr row
    }
}
$block setDieArea [odb::new_Rect 0 0 $width [expr {$row_height * ($row + 2)}]]
set sites [expr {$width / $site_width}]
for {set index 0} {$index < $row} {incr index} {
    odb::dbRow_create $block row$index $site 0 [expr {$row_height * (1 + $index)}] \
        [lindex $row_orients $index] HORIZONTAL $sites $site_width
}

source $tracks
set_routing_layers -signal Metal2-Metal5
pin_access

set missing 0
set pins 0
foreach inst [$block getInsts] {
    set master [[$inst getMaster] getName]
    if {![string match gefacmp_* $master]} {
        continue
    }
    foreach iterm [$inst getITerms] {
        if {[[$iterm getMTerm] getSigType] in {POWER GROUND}} {
            continue
        }
        incr pins
        set points [llength [$iterm getPrefAccessPoints]]
        if {$points == 0} {
            puts "pin access: $master/[[$iterm getMTerm] getName] in [$inst getOrient] has no access point"
            incr missing
        }
    }
}
if {$pins == 0 || $missing > 0} {
    puts "pin access: FAIL, $missing of $pins pins have no access point"
    exit 1
}
puts "pin access: PASS, every one of $pins pins has an access point"
