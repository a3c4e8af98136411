# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/incaster_vga.tcl
# writes incaster_vga.mag and incaster_vga.gds into $LAYOUT_OUT

source [file join [file dirname [info script]] devices.tcl]
start incaster_vga

set gap 4.2
set x 0.0
proc next {dev} { global gap; expr {[dict get $dev right] + $gap} }

# gain-line inverters and cascode gate drivers, one column of six a group
for {set k 1} {$k <= 8} {incr k} {
    set d [fet tb${k}_p pfet_01v8 0.84 0.35 1 $x 0 T$k VDD t${k}_b VDD]; set x [next $d]
    set d [fet tb${k}_n nfet_01v8 0.42 0.15 1 $x 0 T$k VSS t${k}_b VSS]; set x [next $d]
    set d [fet own${k}_p pfet_01v8 0.84 0.15 1 $x 0 t${k}_b vcasc own_gate$k VDD]; set x [next $d]
    set d [fet own${k}_n nfet_01v8 0.42 0.15 1 $x 0 t${k}_b VSS own_gate$k VSS]; set x [next $d]
    set d [fet cross${k}_p pfet_01v8 0.84 0.15 1 $x 0 T$k vcasc cross_gate$k VDD]; set x [next $d]
    set d [fet cross${k}_n nfet_01v8 0.42 0.15 1 $x 0 T$k VSS cross_gate$k VSS]; set x [next $d]
}

# enable and bias
set d [fet en_p pfet_01v8 1 0.15 1 $x 0 EN VDD en_b VDD]; set x [next $d]
set d [fet en_n nfet_01v8 0.5 0.15 1 $x 0 EN VSS en_b VSS]; set x [next $d]
set d [fet ib_off nfet_01v8 1 0.15 1 $x 0 en_b VSS IB VSS]; set x [next $d]
set d [fet ref nfet_01v8 8 0.3 1 $x 0 IB VSS pbias VSS]; set x [next $d]
set d [fet pbias_diode pfet_01v8 4 0.5 1 $x 0 pbias VDD pbias VDD]; set x [next $d]
set d [fet pbias_off pfet_01v8 1 0.15 1 $x 0 EN VDD pbias VDD]; set x [next $d]
set d [fet pcasc pfet_01v8 4 0.5 1 $x 0 pbias VDD vcasc VDD]; set x [next $d]
set d [fet pcm pfet_01v8 4 0.5 2 $x 0 pbias VDD vcm VDD]; set x [next $d]
set d [fet casc_off nfet_01v8 0.42 0.15 1 $x 0 en_b VSS vcasc VSS]; set x [next $d]
set d [fet cm_off nfet_01v8 0.42 0.15 1 $x 0 en_b VSS vcm VSS]; set x [next $d]

# cascode and input bias replicas
set x [expr {[resistor 0.5 58 6 $x 2.5 vdrain_rep VSS] + $gap}]
set d [fet input_replica nfet_01v8_lvt 4 0.15 1 $x 0 vcm vtail_rep vcm VSS]; set x [next $d]
set x [expr {[resistor 1 21.9 2 $x 2.5 vtail_rep VSS] + $gap}]
set replica_x [expr {$x + 3.0}]
set x [expr {$replica_x + 6 * 1.65 + 9.0}]

# room for the two cascode arrays, each with its gate spines on its outer side and its output and
# drain spines between them
set array_width [expr {2 * 1.65 + 33 * 1.09 + 0.29}]
set gate_nets {vcasc}
for {set k 1} {$k <= 8} {incr k} { lappend gate_nets own_gate$k }
for {set k 1} {$k <= 8} {incr k} { lappend gate_nets cross_gate$k }
set spines_width [expr {([llength $gate_nets] - 1) * 0.8}]
set p_x0 [expr {$x + $spines_width + 4.0}]
set middle_x [expr {$p_x0 + $array_width}]
set n_x0 [expr {$middle_x + 10.0}]
set x [expr {$n_x0 + $array_width + $spines_width + 4.0 + $gap}]

# loads side by side
set x [expr {[resistor 2 1.97 1 $x 2.5 VDD OUTP] + 1.5}]
set x [expr {[resistor 2 1.97 1 $x 2.5 VDD OUTN] + $gap}]

# input bias resistors beside the pair, to keep the gate tracks short
set x [expr {[resistor 0.35 7.1 1 $x 2.5 vcm gate_p] + $gap}]
set x [expr {[resistor 0.35 7.1 1 $x 2.5 vcm gate_n] + $gap}]

# input pair about its degeneration, with dummies
set pair_x $x
set d [fet pair_dummy_l nfet_01v8_lvt 7 0.15 2 $x 0 VSS VSS VSS VSS]; set x [next $d]
set d [fet pair_p_a nfet_01v8_lvt 7 0.15 6 $x 0 gate_p source_p drain_p VSS]; set x [next $d]
set d [fet pair_n_a nfet_01v8_lvt 7 0.15 6 $x 0 gate_n source_n drain_n VSS]; set x [next $d]
set x [expr {[resistor 2 5.7 1 $x 2.5 source_n source_p] + $gap}]
set d [fet pair_n_b nfet_01v8_lvt 7 0.15 6 $x 0 gate_n source_n drain_n VSS]; set x [next $d]
set d [fet pair_p_b nfet_01v8_lvt 7 0.15 6 $x 0 gate_p source_p drain_p VSS]; set x [next $d]
set d [fet pair_dummy_r nfet_01v8_lvt 7 0.15 2 $x 0 VSS VSS VSS VSS]; set x [next $d]

# tails about their bias unit
set d [fet tail_p nfet_01v8 8 0.3 39 $x 0 IB VSS source_p VSS]; set x [next $d]
set d [fet ib_diode nfet_01v8 8 0.3 1 $x 0 IB VSS IB VSS]; set x [next $d]
set d [fet tail_n nfet_01v8 8 0.3 39 $x 0 IB VSS source_n VSS]; set x [next $d]

# cascode units of one side: the base group's 87 fingers and, for each switched group of n units,
# n own and n cross fingers
# the cross fingers fill rows 2 and 4 and the others rows 0, 1, 3, 5 and 6, so that each output's
# track runs along five rows of one side and two of the other, and the units of a row share their
# stripes; every group is placed in pairs of cells about the array's centre in an interleaved order
set counts {3 4 5 6 8 10 13 16}
set row_units {30 30 33 32 32 30 30}
array set plan {}
proc place_pairs {places pairs} {
    global plan
    set total 0
    foreach {group count} $pairs { incr total $count }
    set given [dict create]
    foreach group [dict keys $pairs] { dict set given $group 0 }
    set step 0
    foreach place $places {
        incr step
        set best ""
        foreach group [dict keys $pairs] {
            set due [expr {[dict get $pairs $group] * double($step) / $total - [dict get $given $group]}]
            if {$best eq "" || $due > $best_due + 1e-9} { set best $group; set best_due $due }
        }
        dict incr given $best
        lassign $place r u mirror_r mirror_u
        set plan($r,$u) $best
        set plan($mirror_r,$mirror_u) $best
    }
}

# own rows: odd leftovers about the middle of row 3
set plan(3,15) fixed
set plan(3,16) own1
set plan(3,14) own3
set plan(3,17) own7
set pairs [dict create fixed 43]
set k 1
foreach n $counts { dict set pairs own$k [expr {$n / 2}]; incr k }
set places {}
foreach r {0 1} { for {set u 0} {$u < 30} {incr u} { lappend places [list $r $u [expr {6 - $r}] [expr {29 - $u}]] } }
for {set u 0} {$u < 14} {incr u} { lappend places [list 3 $u 3 [expr {31 - $u}]] }
place_pairs $places $pairs

# cross rows: row 2 has one unit more, in its middle
set plan(2,16) cross7
set plan(2,15) cross1
set plan(4,16) cross3
set pairs [dict create]
set k 1
foreach n $counts { dict set pairs cross$k [expr {$n / 2}]; incr k }
set places {}
for {set u 0} {$u < 15} {incr u} { lappend places [list 2 $u 4 [expr {31 - $u}]] }
for {set u 17} {$u < 33} {incr u} { lappend places [list 2 $u 4 [expr {32 - $u}]] }
place_pairs $places $pairs

# one side's rows; the negative side mirrors the positive one
proc side_rows {side} {
    global plan row_units
    set own [expr {$side eq "p" ? "OUTP" : "OUTN"}]
    set other [expr {$side eq "p" ? "OUTN" : "OUTP"}]
    set result {}
    foreach units $row_units r {0 1 2 3 4 5 6} {
        set row [list dummy]
        for {set i 0} {$i < $units} {incr i} {
            set u [expr {$side eq "p" ? $i : $units - 1 - $i}]
            set group $plan($r,$u)
            switch -glob $group {
                fixed { lappend row [list vcasc drain_$side $own] }
                own* { lappend row [list own_gate[string range $group 3 end] drain_$side $own] }
                cross* { lappend row [list cross_gate[string range $group 5 end] drain_$side $other] }
            }
        }
        lappend row dummy
        lappend result $row
    }
    return $result
}

set p_gate [dict create]
set n_gate [dict create]
set i 0
foreach net $gate_nets {
    dict set p_gate $net [expr {$p_x0 - 2.0 - $i * 0.8}]
    dict set n_gate $net [expr {$n_x0 + $array_width + 2.0 + $i * 0.8}]
    incr i
}
set top $row_top

# every spine of the positive array lies left of every spine of the negative one, so that no two
# tracks of one row cross, and each drain spine stands between its array's output spines
set p_sd [dict create OUTP [expr {$middle_x + 2.0}] OUTN [expr {$middle_x + 4.4}] drain_p [expr {$middle_x + 3.2}]]
set n_sd [dict create OUTN [expr {$middle_x + 5.6}] OUTP [expr {$middle_x + 8.0}] drain_n [expr {$middle_x + 6.8}]]
unit_array nfet_01v8_lvt 0.42 0.8 $p_x0 $top [side_rows p] $p_gate $p_sd
unit_array nfet_01v8_lvt 0.42 0.8 $n_x0 $top [side_rows n] $n_gate $n_sd

# cascode replica, four units at the arrays' density between dummies
set replica_row [list [list dummy {vcasc vdrain_rep vcasc} {vcasc vdrain_rep vcasc} {vcasc vdrain_rep vcasc} {vcasc vdrain_rep vcasc} dummy]]
unit_array nfet_01v8_lvt 0.42 0.8 $replica_x $top $replica_row \
    [dict create vcasc [expr {$replica_x + 6 * 1.65 + 1.7}]] \
    [dict create vcasc [expr {$replica_x - 2.0}] VSS [expr {$replica_x - 2.8}] vdrain_rep [expr {$replica_x + 6 * 1.65 + 2.5}]]

# tracks above the row, coupling capacitors above the tracks over the pair
# the two halves of every signal net keep room from their neighbours, and the signal nets run
# nearest the devices
set apart {OUTP OUTN drain_p drain_n gate_p gate_n}
set widths [dict create VSS 3.0 VDD 2.0 INP 1.8 INN 1.8 gate_p 1.8 gate_n 1.8]
set cap_list [list [list cinp 12 12 gate_p INP $pair_x] [list cinn 12 12 gate_n INN [expr {$pair_x + 18}]]]
set nets [dict keys $stubs]
foreach cap $cap_list { lappend nets [lindex $cap 3] [lindex $cap 4] }
set height 0.0
foreach net [lsort -unique $nets] {
    set height [expr {$height + ([dict exists $widths $net] ? [dict get $widths $net] : 0.6) + 0.5}]
}
set height [expr {$height + 2 * 1.5 * [llength $apart]}]
set track_base [expr {$row_top + 3.0}]
foreach cap $cap_list {
    lassign $cap name w l top_net bottom_net cx
    mim $name $w $l $cx [expr {$track_base + $height + 4.0}] $top_net $bottom_net
}
set track_y [tracks_apart $track_base $widths $apart 1.5 {gate_p gate_n OUTP OUTN drain_p drain_n}]

# ports on the tracks, in the schematic's order
ports {VDD VSS EN IB INP INN OUTP OUTN T1 T2 T3 T4 T5 T6 T7 T8} $track_y

finish incaster_vga
quit -noprompt
