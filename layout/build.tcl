# Batch entry for Magic: magic -dnull -noconsole -rcfile KIT/ihp-sg13g2.magicrc layout/build.tcl CELL
# The random seed is fixed so that the GDS is the same on every build.
random seed 20261223
set cell [lindex $argv end]
source design/sizes.tcl
source layout/lib.tcl
cellname create ${cell}_draw
load ${cell}_draw
source layout/$cell.tcl
finish $cell
quit -noprompt
