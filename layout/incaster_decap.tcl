# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/incaster_decap.tcl
# writes incaster_decap.mag and incaster_decap.gds into $LAYOUT_OUT, and the gate geometry beside the folder

source [file join [file dirname [info script]] devices.tcl]
start incaster_decap

# 7/8 units, as the schematic's, twenty fingers a row
set finger_width 7
set finger_length 8
set fingers_per_row 20
set rows 10
set contacted_ends 2
set widths [dict create VSS 4.0 DECAP_GATE 3.0]

# one row of fingers under its own tracks
set y 0.0
set track_rows {}
for {set row 0} {$row < $rows} {incr row} {
    set stubs [dict create]
    set row_top $y
    set dev [capacitor_fingers decap_$row nfet_01v8 $finger_width $finger_length $fingers_per_row $contacted_ends 0.0 $y DECAP_GATE VSS]
    set track_y [tracks [expr {$row_top + 3.0}] $widths]
    lappend track_rows $track_y
    set y [expr {[dict get $track_y VSS] + [dict get $widths VSS] / 2.0 + 3.0}]
}

# damping resistor across the top, its gate head low and its supply head high
set resistor_width 180.0
set resistor_x [expr {[dict get $dev cx] - $resistor_width / 2.0}]
lassign [poly_resistor $resistor_width 7.5 4.0 $resistor_x [expr {$y + 4.0}]] gate_head supply_head

# rows joined by m5 straps, the gate at both ends up to the resistor and the ground at three places
set first [lindex $track_rows 0]
set last [lindex $track_rows end]
set straps [list DECAP_GATE [expr {[dict get $dev left] - 2.0}] DECAP_GATE [expr {[dict get $dev right] + 2.0}]]
foreach j {2 10 18} { lappend straps VSS [stripe_x $dev $j] }
foreach {net x} $straps {
    set top [expr {$net eq "DECAP_GATE" ? $gate_head : [dict get $last $net]}]
    vwire m5 $x [dict get $first $net] $top 1.6
    foreach track_y $track_rows { via45 $x [dict get $track_y $net] }
}

# ports on the resistor's supply head and the last row's ground track, in the schematic's order
pin VDD 1 [dict get $dev cx] $supply_head
pin VSS 2 [expr {[dict get $dev left] + 0.4}] [dict get $last VSS]

# drawn gate geometry for the decap bench, which adds the gate resistance that a capacitance-only extraction misses
set geometry [open [file join .. incaster_decap.gate] w]
puts $geometry "finger_width_um $finger_width"
puts $geometry "finger_length_um $finger_length"
puts $geometry "fingers [expr {$fingers_per_row * $rows}]"
puts $geometry "contacted_ends $contacted_ends"
close $geometry

finish incaster_decap
quit -noprompt
