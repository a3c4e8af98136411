# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/incaster_core.tcl
# writes incaster_core.mag and incaster_core.gds into $LAYOUT_OUT

source [file join [file dirname [info script]] devices.tcl]
start incaster_core

# placement, left to right in one row
set gap 4.2
set x 0.0
proc next {dev} { global gap; expr {[dict get $dev right] + $gap} }

# enable inverters
set d [fet inv_bal_p pfet_01v8 2 0.15 1 $x 0 EN_BAL VDD {EN_BAL_N} VDD]; set x [next $d]
set d [fet inv_bal_n nfet_01v8 1 0.15 1 $x 0 EN_BAL VSS {EN_BAL_N} VSS]; set x [next $d]
set d [fet inv_out_p pfet_01v8 2 0.15 1 $x 0 EN_OUT VDD {EN_OUT_N} VDD]; set x [next $d]
set d [fet inv_out_n nfet_01v8 1 0.15 1 $x 0 EN_OUT VSS {EN_OUT_N} VSS]; set x [next $d]

# output bias mirrors, left of the balun to keep the gate track short
set d [fet bias_out nfet_01v8 8 4 2 $x 0 IB_OUT VSS {IB_OUT} VSS]; set x [next $d]
set d [fet off_out nfet_01v8 1 0.15 1 $x 0 EN_BAL_N VSS {IB_OUT} VSS]; set x [next $d]
set d [fet bias_sink nfet_01v8 8 4 2 $x 0 IB_OUT VSS {PBIAS} VSS]; set x [next $d]
set d [fet pbias_diode pfet_01v8 8 2 2 $x 0 PBIAS VDD {PBIAS} VDD]; set x [next $d]
set d [fet off_pbias pfet_01v8 1 0.15 1 $x 0 EN_BAL VDD {PBIAS} VDD]; set x [next $d]
set d [fet replica_source pfet_01v8 8 2 22 $x 0 PBIAS VDD {REPLICA_GATE} VDD]; set x [next $d]
set d [fet off_gate nfet_01v8 4 0.15 1 $x 0 EN_OUT_N VSS {REPLICA_GATE} VSS]; set x [next $d]

# balun bias and tails
set d [fet bias_bal nfet_01v8 4 1 1 $x 0 IB_BAL VSS {IB_BAL} VSS]; set x [next $d]
set d [fet off_bal nfet_01v8 1 0.15 1 $x 0 EN_BAL_N VSS {IB_BAL} VSS]; set x [next $d]
set d [fet tail_p nfet_01v8 4 1 35 $x 0 IB_BAL VSS {TAIL_P} VSS]; set x [next $d]
set d [fet tail_n nfet_01v8 4 1 35 $x 0 IB_BAL VSS {TAIL_N} VSS]; set x [next $d]

# balun offset, knee units beside the tails and the sink next to the pair
# kept left of the pair, because drawn between the mirror and the output stage it lengthened the gate track and cost 0.1 dB at ss_hot
set d [fet offset_bias nfet_01v8 4 1 1 $x 0 IB_BAL VSS {OFFSET_GATE} VSS]; set x [next $d]
set d [fet offset_knee nfet_01v8 4 1 4 $x 0 IB_BAL VSS {OFFSET_DRAIN} VSS]; set x [next $d]
set d [fet offset_ref nfet_01v8_lvt 3.5 1 1 $x 0 VDD OFFSET_GATE {VDD} VSS]; set x [next $d]
set d [fet offset_pullup pfet_01v8 1 0.15 1 $x 0 EN_BAL VDD {OFFSET_GATE} VDD]; set x [next $d]
set d [fet offset_pulldown nfet_01v8 1 0.15 1 $x 0 EN_BAL_N VSS {OFFSET_DRAIN} VSS]; set x [next $d]
set d [fet offset_diode nfet_01v8 1 0.5 1 $x 0 OFFSET_DRAIN VSS {OFFSET_DRAIN} VSS]; set x [next $d]
set d [fet offset_sink nfet_01v8 1 0.5 16 $x 0 OFFSET_DRAIN VSS {BALUN_OUT} VSS]; set x [next $d]

# balun pair, common centroid with dummies
set d [fet pair_dummy_l nfet_01v8 4 0.15 2 $x 0 VSS VSS {VSS} VSS]; set x [next $d]
set d [fet pair_p_a nfet_01v8 4 0.15 7 $x 0 INP TAIL_P {MIRROR} VSS]; set x [next $d]
set d [fet pair_n_a nfet_01v8 4 0.15 7 $x 0 INN TAIL_N {BALUN_OUT} VSS]; set x [next $d]
set d [fet pair_n_b nfet_01v8 4 0.15 7 $x 0 INN TAIL_N {BALUN_OUT} VSS]; set x [next $d]
set d [fet pair_p_b nfet_01v8 4 0.15 7 $x 0 INP TAIL_P {MIRROR} VSS]; set x [next $d]
set d [fet pair_dummy_r nfet_01v8 4 0.15 2 $x 0 VSS VSS {VSS} VSS]; set x [next $d]
set x [expr {[resistor 4 0.8 1 $x 2.5 TAIL_N TAIL_P] + $gap}]

# offset sense beside the mirror
set d [fet offset_switch pfet_01v8 8 0.15 2 $x 0 EN_BAL_N VDD {OFFSET_SOURCE} VDD]; set x [next $d]
set d [fet offset_sense pfet_01v8_lvt 4 0.35 1 $x 0 OFFSET_GATE OFFSET_SOURCE {OFFSET_DRAIN} VDD]; set x [next $d]

# mirror, diode and output 20 fingers each, interleaved in pairs, symmetric about the middle
set mirror_x $x
set d [fet mirror pfet_01v8_lvt 4 0.35 40 $x 0 MIRROR VDD \
    {MIRROR BALUN_OUT MIRROR BALUN_OUT MIRROR BALUN_OUT MIRROR BALUN_OUT MIRROR BALUN_OUT
     BALUN_OUT MIRROR BALUN_OUT MIRROR BALUN_OUT MIRROR BALUN_OUT MIRROR BALUN_OUT MIRROR} VDD]; set x [next $d]
set x [expr {[resistor 2 2.7 1 $x 2.5 MIRROR BALUN_OUT] + $gap}]

# gate bias resistor
set x [expr {[resistor 0.5 9.7 2 $x 2.5 GATE REPLICA_GATE] + $gap}]

# replica units, one each side of the output device, each between dummies
set d [fet replica_cascode nfet_01v8_lvt 3 0.15 2 $x 0 CASCODE_BIAS REPLICA_DRAIN {REPLICA_GATE} VSS]; set x [next $d]
set d [fet replica_dummy_l nfet_01v8 3 0.15 1 $x 0 VSS VSS {VSS} VSS]; set x [next $d]
set d [fet replica nfet_01v8 3 0.15 1 $x 0 REPLICA_GATE VSS {REPLICA_DRAIN} VSS]; set x [next $d]
set d [fet replica_dummy_r nfet_01v8 3 0.15 1 $x 0 VSS VSS {VSS} VSS]; set x [next $d]

# output device and cascode
set out_x $x
set d [fet out nfet_01v8 3 0.15 50 $x 0 GATE VSS {OUT_DRAIN} VSS]; set x [next $d]
set d [fet replica_b_dummy_l nfet_01v8 3 0.15 1 $x 0 VSS VSS {VSS} VSS]; set x [next $d]
set d [fet replica_b nfet_01v8 3 0.15 1 $x 0 REPLICA_GATE VSS {REPLICA_DRAIN} VSS]; set x [next $d]
set d [fet replica_b_dummy_r nfet_01v8 3 0.15 1 $x 0 VSS VSS {VSS} VSS]; set x [next $d]
set d [fet cascode nfet_01v8_lvt 3 0.15 50 $x 0 CASCODE_GATE OUT_DRAIN {RFD} VSS]; set x [next $d]

# cascode gate divider
set d [fet divider_switch pfet_01v8 8 0.15 1 $x 0 EN_OUT_N VDD {DIVIDER_TOP} VDD]; set x [next $d]
set x [expr {[resistor 2 1 1 $x 2.5 CASCODE_BIAS DIVIDER_TOP] + $gap}]
set x [expr {[resistor 0.5 71 8 $x 2.5 TERM_TAP CASCODE_BIAS] + $gap}]
set x [expr {[resistor 0.5 30 4 $x 2.5 CASCODE_GATE CASCODE_BIAS] + $gap}]
set x [expr {[resistor 0.5 9 1 $x 2.5 VSS TERM_TAP] + $gap}]

# termination
# a switch needs no unit match, so twelve 20 um fingers keep the extracted netlist short
set d [fet term_switch pfet_01v8 20 0.15 12 $x 0 TERM_GATE VDD {TERM_TOP} VDD]; set x [next $d]
set x [expr {[resistor 4 12 1 $x 2.5 RFD TERM_TOP] + $gap}]
set d [fet term_pass nfet_01v8 1 0.15 1 $x 0 EN_OUT TERM_TAP {TERM_GATE} VSS]; set x [next $d]
set d [fet term_pullup pfet_01v8 1 0.15 1 $x 0 EN_OUT VDD {TERM_GATE} VDD]; set x [next $d]
set row_right $x

# tracks above the row, capacitors above the tracks
# the coupling capacitor sits over the mirror and the cascode's over the output stage, to keep rf tracks short
set widths [dict create VSS 3.0 VDD 2.0 RFD 2.0 OUT_DRAIN 1.2 BALUN_OUT 1.8 GATE 1.8 CASCODE_GATE 1.8]
foreach {name w l top bottom x} [list ccouple_a 30 30 BALUN_OUT GATE $mirror_x ccouple_b 30 30 BALUN_OUT GATE [expr {$mirror_x + 36}] \
                                 ccascode 18 18 CASCODE_GATE VSS $out_x ccascode_feed 11 11 RFD CASCODE_GATE [expr {$out_x + 24}]] {
    lappend cap_list [list $name $w $l $top $bottom $x]
}

set nets [dict keys $stubs]
foreach cap $cap_list { lappend nets [lindex $cap 3] [lindex $cap 4] }
set height 0.0
foreach net [lsort -unique $nets] {
    set height [expr {$height + ([dict exists $widths $net] ? [dict get $widths $net] : 0.6) + 0.5}]
}
set track_base [expr {$row_top + 3.0}]
foreach cap $cap_list {
    lassign $cap name w l top bottom x
    mim $name $w $l $x [expr {$track_base + $height + 4.0}] $top $bottom
}
set track_y [tracks $track_base $widths]

# ports on the tracks, in the schematic's order
ports {VDD VSS EN_BAL EN_OUT IB_BAL IB_OUT INP INN RFD} $track_y

finish incaster_core
quit -noprompt
