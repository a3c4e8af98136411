# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/incaster_iref.tcl
# writes incaster_iref.mag and incaster_iref.gds into $LAYOUT_OUT

source [file join [file dirname [info script]] devices.tcl]
start incaster_iref

# placement, left to right in one row
set gap 4.2
set x 0.0
proc next {dev} { global gap; expr {[dict get $dev right] + $gap} }

# supply branch diode and copy, D K K D
set d [fet supply_pair pfet_01v8 4 4 8 $x 0 supply_diode VDD \
    {supply_diode ptat ptat supply_diode} VDD]; set x [expr {[next $d] + 0.8}]
set d [fet MSW nfet_01v8 1 0.15 4 $x 0 EN VSS {supply_switch} VSS]; set x [next $d]

# enable inverter, start-up and the power-down switches of pbias, left of the mirror
set d [fet MINP pfet_01v8 1 0.15 1 $x 0 EN VDD {en_b} VDD]; set x [next $d]
set d [fet MINN nfet_01v8 0.5 0.15 1 $x 0 EN VSS {en_b} VSS]; set x [next $d]
set d [fet MKEEP pfet_01v8 0.42 8 1 $x 0 en_b VDD {kick} VDD]; set x [next $d]
set d [fet MPRE pfet_01v8 0.42 0.15 1 $x 0 EN VDD {kick} VDD]; set x [next $d]
set d [fet MKEN nfet_01v8 0.42 0.15 1 $x 0 EN VSS {kick_source} VSS]; set x [next $d]
set d [fet MKICK nfet_01v8 1 0.5 1 $x 0 kick kick_source {pbias} VSS]; set x [next $d]
set d [fet MPDP pfet_01v8 1 0.15 1 $x 0 EN VDD {pbias} VDD]; set x [next $d]

# mirror row: MP1 (A), MP2 (B), MVGA (V) and MBAL (L) share one device, drains A B A B V L B A B A
set d [fet mirror_dummy_l pfet_01v8 10 1 2 $x 0 VDD VDD {VDD} VDD]; set x [next $d]
set d [interleaved_fet mirror pfet_01v8 10 1 20 $x 0 pbias VDD \
    {nbias pbias nbias pbias IB_VGA IB_BAL pbias nbias pbias nbias} VDD]
# two more drain columns than a plain device, so the next device moves over by their pitch
set x [expr {[next $d] + 1.6}]

# output mirror between the halves of its diode
set d [fet MPW_a pfet_01v8 10 1 2 $x 0 ptat VDD {ptat} VDD]; set x [next $d]
set d [interleaved_fet MOUT pfet_01v8 18.65 1 2 $x 0 ptat VDD {IB_OUT} VDD]; set x [next $d]
set d [fet MPW_b pfet_01v8 10 1 2 $x 0 ptat VDD {ptat} VDD]; set x [next $d]
set d [fet mirror_dummy_r pfet_01v8 10 1 2 $x 0 VDD VDD {VDD} VDD]; set x [next $d]

# kick sink and the power-down switches of nbias and res_top, left of the array
set d [fet MDONE nfet_01v8 4 0.5 1 $x 0 nbias VSS {kick} VSS]; set x [next $d]
set d [fet MPDN nfet_01v8 0.42 0.5 1 $x 0 en_b VSS {nbias} VSS]; set x [next $d]
set d [fet MPDR nfet_01v8 1 0.15 1 $x 0 en_b VSS {res_top} VSS]; set x [next $d]

# core array: MN2 in two halves about MN1, with the ptat device's halves outside
set d [fet MW_a nfet_01v8 4 0.25 32 $x 0 nbias ptat_source {ptat} VSS]; set x [next $d]
set d [fet MN2_a nfet_01v8 4 1 32 $x 0 nbias res_top {pbias} VSS]; set x [next $d]
set d [fet MN1 nfet_01v8 4 1 8 $x 0 nbias VSS {nbias} VSS]; set x [next $d]
set d [fet MN2_b nfet_01v8 4 1 32 $x 0 nbias res_top {pbias} VSS]; set x [next $d]
set d [fet MW_b nfet_01v8 4 0.25 32 $x 0 nbias ptat_source {ptat} VSS]; set x [next $d]

# reference resistor, eight strings of two 42.5 um segments, between substrate taps
set tap_x [expr {$x + 0.5}]
set x [expr {$x + 3.0}]
for {set copy 0} {$copy < 8} {incr copy} {
    set x [expr {[diffusion_resistor 1 85 2 $x 2.5 VSS res_top] + $gap}]
}
substrate_tap $tap_x [expr {$x - $gap}] 1.0 VSS
substrate_tap $tap_x [expr {$x - $gap}] [expr {2.5 + 42.5 + 1.5}] VSS

# ptat resistor, four single bodies
for {set copy 0} {$copy < 4} {incr copy} {
    set x [expr {[resistor 1 36 1 $x 2.5 VSS ptat_source] + $gap}]
}

# tracks above the row, the supply resistor's four bodies above the tracks
set widths [dict create VSS 3.0 VDD 2.0]
set height 0.0
foreach net [dict keys $stubs] {
    set height [expr {$height + ([dict exists $widths $net] ? [dict get $widths $net] : 0.6) + 0.5}]
}
set track_base [expr {$row_top + 3.0}]
set supply_y [expr {$track_base + $height + 3.0}]

# the heads' stubs fall through the tracks, so they are kept clear of every stub that rises
set taken {}
foreach net [dict keys $stubs] { foreach s [dict get $stubs $net] { lappend taken [lindex $s 0] } }
set supply_x 0.0
while {1} {
    set clear 1
    foreach end [list [expr {$supply_x + 1.08}] [expr {$supply_x + 2.16 + 319.84 + 1.08}]] {
        foreach other $taken { if {abs($other - $end) < 1.5} { set clear 0 } }
    }
    if {$clear} { break }
    set supply_x [expr {$supply_x + 0.5}]
}
for {set copy 0} {$copy < 4} {incr copy} {
    horizontal_resistor 1 320 $supply_x [expr {$supply_y + 2.5 * $copy}] supply_switch supply_diode
}
set track_y [tracks $track_base $widths]

# ports on the tracks, in the schematic's order
ports {VDD VSS EN IB_VGA IB_BAL IB_OUT} $track_y

finish incaster_iref
quit -noprompt
