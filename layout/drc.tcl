# ----------------------------------------------------------------------------------------------
# drc.tcl: Magic full-rule DRC of one drawn block
# ----------------------------------------------------------------------------------------------
# Usage: LAYOUT_GDS=build/layout/CELL.gds LAYOUT_CELL=CELL magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/drc.tcl
# Prints each rule with its count and "drc_errors = N"; exits 1 when N > 0.

crashbackups stop
drc off
gds read $env(LAYOUT_GDS)
load $env(LAYOUT_CELL)
select top cell
expand

# Full rules
drc euclidean on
drc style drc(full)
box grow center 10um
drc check
drc catchup

# Report
set total 0
foreach {why boxes} [drc listall why] {
    set count [llength $boxes]
    incr total $count
    puts "drc: $count  $why"
}
puts "drc_errors = $total"
if {$total > 0} { exit 1 }
quit -noprompt
