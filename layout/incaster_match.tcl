# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/incaster_match.tcl
# writes incaster_match.mag and incaster_match.gds into $LAYOUT_OUT

source [file join [file dirname [info script]] devices.tcl]
start incaster_match

# tracks below, units above them in one row
# C1's bottom plate sits on RFOUT, so its substrate capacitance lands on the shunt arm
set widths [dict create RFD 4.0 RFOUT 4.0 VSS 3.0]
set height 0.0
foreach net {RFD RFOUT VSS} { set height [expr {$height + [dict get $widths $net] + 0.5}] }
set y [expr {$height + 4.0}]

set gap 4.0
set x 0.0
foreach {name size top bottom} {c1_a 22.55 RFD RFOUT c1_b 22.55 RFD RFOUT c2_a 22.05 RFOUT VSS c2_b 22.05 RFOUT VSS} {
    set x [expr {[mim $name $size $size $x $y $top $bottom] + $gap}]
}
tap 1.0 -2.0 VSS
set track_y [tracks 0.0 $widths]

# ports on the tracks, in the schematic's order
ports {RFD RFOUT VSS} $track_y

finish incaster_match
quit -noprompt
