# one line per instance of the final database: name, master, and the net on
# each signal pin
read_db $::env(GEFACMP_ODB)
set out [open $::env(GEFACMP_INSTANCES) w]
foreach inst [[ord::get_db_block] getInsts] {
  set line [list [$inst getName] [[$inst getMaster] getName]]
  foreach iterm [$inst getITerms] {
    if {[[$iterm getMTerm] getSigType] in {POWER GROUND}} {
      continue
    }
    set net [$iterm getNet]
    if {$net eq "NULL"} {
      set name "-"
    } else {
      set name [$net getName]
    }
    lappend line "[[$iterm getMTerm] getName]=$name"
  }
  puts $out [join $line " "]
}
close $out
