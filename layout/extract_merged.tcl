# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/extract_merged.tcl
# reads $LAYOUT_CELL.mag in $LAYOUT_OUT and writes $LAYOUT_CELL.merged.spice there

set cell $::env(LAYOUT_CELL)
cd $::env(LAYOUT_OUT)
load $cell
select top cell

# merging works only within one cell, and every generated device is a subcell of its own
flatten ${cell}_flat
load ${cell}_flat
select top cell

# capacitance only, every finger a device of its own
extract all
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice merge none
ext2spice format ngspice
ext2spice -o ${cell}.merged.spice
quit -noprompt
