# LEF abstract of one cell from its .mag

set cell $::env(GEFACMP_CELL)
addpath $::env(GEFACMP_MAG)
load $cell -silent
select top cell
lef write [file join $::env(GEFACMP_LEF) $cell.lef]
puts "$cell: lef written"
quit -noprompt
