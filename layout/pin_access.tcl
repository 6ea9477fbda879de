# Pin access of each gefacmp cell from Metal2, by the router's own
# pin access step.

set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef
read_lef $kit/sg13g2_tech.lef
read_lef $kit/sg13g2_stdcell.lef
foreach lef $::env(GEFACMP_LEFS) {
    if {![file readable $lef]} {
        puts stderr "pin access: no LEF at $lef"
        exit 1
    }
    read_lef $lef
}

set db [ord::get_db]
set tech [$db getTech]
set block [odb::dbBlock_create [odb::dbChip_create $db $tech] pins]
set site [[$db findMaster sg13g2_inv_1] getSite]
set row_height 3780
set site_width 480

# ORFS lays Metal2 tracks at 0.42 um, so a cell meets them at seven
# offsets (its site index modulo 7). Each cell is placed once at every
# offset, followed by sg13g2_xor2_1, in four rows: R0, MX, MY and R180.
# sg13g2_fill_1 pads the row up to the next offset, so that every copy
# abuts a kit cell on both sides whatever the cell's width.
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

source $::env(FLOW_HOME)/platforms/ihp-sg13g2/make_tracks.tcl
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
