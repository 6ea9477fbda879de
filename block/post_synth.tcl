# supplies first: the power grid skips dont_touch instances, whose supply
# pins would stay open and fail the routed LVS
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# every instance, so that the resizer can neither swap an adder for another
# of the same pins nor remove the matched delay, and the signal nets of the
# gefacmp cells and the delay, so that no carry is buffered
set kept_insts 0
set kept_nets [dict create]
foreach inst [[ord::get_db_block] getInsts] {
  set_dont_touch [get_cells [$inst getName]]
  incr kept_insts
  set master [[$inst getMaster] getName]
  if {![string match gefacmp_* $master] && ![string match sg13g2_dlygate* $master]
      && [$inst getName] ne "u_go"} {
    continue
  }
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if {$net ne "NULL" && [$net getSigType] eq "SIGNAL"} {
      dict set kept_nets [$net getName] 1
    }
  }
}
foreach name [dict keys $kept_nets] {
  set_dont_touch [get_nets $name]
}
puts "dont_touch on $kept_insts instances and [dict size $kept_nets] nets"
