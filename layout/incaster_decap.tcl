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
set widths [dict create VSS 4.0 VDD 4.0 DECAP_GATE 3.0]

# one row of fingers under its own tracks, the damping resistor beside the last row
set y 0.0
set track_rows {}
for {set row 0} {$row < $rows} {incr row} {
    set stubs [dict create]
    set row_top $y
    set dev [capacitor_fingers decap_$row nfet_01v8 $finger_width $finger_length $fingers_per_row $contacted_ends 0.0 $y DECAP_GATE VSS]
    if {$row == $rows - 1} {
        poly_resistor 12 0.5 2.0 [expr {[dict get $dev right] + 7.0}] $y VDD DECAP_GATE
    }
    set track_y [tracks [expr {$row_top + 3.0}] $widths]
    lappend track_rows $track_y
    set y [expr {[dict get $track_y VSS] + [dict get $widths VSS] / 2.0 + 3.0}]
}

# rows joined by m5 straps, the gate at both ends and the ground at three places
set first [lindex $track_rows 0]
set last [lindex $track_rows end]
set straps [list DECAP_GATE [expr {[dict get $dev left] - 2.0}] DECAP_GATE [expr {[dict get $dev right] + 2.0}]]
foreach j {2 10 18} { lappend straps VSS [stripe_x $dev $j] }
foreach {net x} $straps {
    vwire m5 $x [dict get $first $net] [dict get $last $net] 1.6
    foreach track_y $track_rows { via45 $x [dict get $track_y $net] }
}

# ports on the last row's tracks, in the schematic's order
set index 1
foreach net {VDD VSS} {
    set xs {}
    foreach s [dict get $stubs $net] { lappend xs [lindex $s 0] }
    pin $net $index [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] [dict get $last $net]
    incr index
}

# drawn gate geometry for the decap bench, which adds the gate resistance that a capacitance-only extraction misses
set geometry [open [file join .. incaster_decap.gate] w]
puts $geometry "finger_width_um $finger_width"
puts $geometry "finger_length_um $finger_length"
puts $geometry "fingers [expr {$fingers_per_row * $rows}]"
puts $geometry "contacted_ends $contacted_ends"
close $geometry

finish incaster_decap
quit -noprompt
