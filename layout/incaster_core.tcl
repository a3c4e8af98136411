# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/incaster_core.tcl
# writes incaster_core.mag and incaster_core.gds into $LAYOUT_OUT

set out $::env(LAYOUT_OUT)
cd $out
foreach stale [glob -nocomplain *.mag *.gds] { file delete $stale }
load incaster_core -force
snap internal
box 0 0 0 0

# units and shapes
proc u {x} { expr {round($x * 200.0)} }
proc rect {layer x1 y1 x2 y2} {
    box [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}
proc sq {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc hwire {layer x1 x2 y width} { set h [expr {$width / 2.0}]; rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}] }
proc vwire {layer x y1 y2 width} { set h [expr {$width / 2.0}]; rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2 }
proc via12 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    sq via1 $x $y 0.26
}
proc via23 {x y} { sq m2 $x $y 0.40; sq m3 $x $y 0.40; sq via2 $x $y 0.28 }
proc via34 {x y} { sq m3 $x $y 0.5; sq m4 $x $y 0.5; sq via3 $x $y 0.32 }
proc lim1 {x y} { sq li $x $y 0.33; sq m1 $x $y 0.29; sq mcon $x $y 0.17 }

# every stub that rises to a net's track is kept here: net -> list of {x layer}
set stubs [dict create]
set row_top 0.0
proc stub {net x y layer} {
    global stubs
    dict lappend stubs $net [list $x $y $layer]
}

# transistors from the kit's generator, each in its own guard ring
# the generator alternates gate contacts top and bottom below l = 0.26
proc mos {name model w l nf x y} {
    box [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf m 1 guard 1 full_metal 1
    select cell $name
    set b [box values]
    select clear
    set left [expr {[lindex $b 0] / 200.0}]
    set bottom [expr {[lindex $b 1] / 200.0}]
    set right [expr {[lindex $b 2] / 200.0}]
    set top [expr {[lindex $b 3] / 200.0}]
    set he [expr {$nf > 1 ? max($l, 0.185) / 2.0 : $l / 2.0}]
    set half [expr {ceil(($he + 0.29) / 0.005 - 1e-6) * 0.005}]
    set pitch [expr {2.0 * $half - 0.29}]
    set cx [expr {($left + $right) / 2.0}]
    set cy [expr {($bottom + $top) / 2.0}]
    set alternate [expr {$nf > 1 && $l < 0.26}]
    global row_top
    set row_top [expr {max($row_top, $top)}]
    puts "device $name $left $bottom $right $top"
    return [dict create name $name w $w l $l nf $nf left $left right $right bottom $bottom top $top \
        cx $cx cy $cy pitch $pitch alternate $alternate]
}

proc stripe_x {dev j} {
    expr {[dict get $dev cx] + ($j - [dict get $dev nf] / 2.0) * [dict get $dev pitch]}
}
proc finger_x {dev i} {
    expr {[dict get $dev cx] + ($i + 0.5 - [dict get $dev nf] / 2.0) * [dict get $dev pitch]}
}

# gate straps on both contact rows, joined left of the ring, rising as m2
proc gates {dev net} {
    set w [dict get $dev w]
    set cy [dict get $dev cy]
    set nf [dict get $dev nf]
    set ytop [expr {$cy + $w / 2.0 + 0.275}]
    set ybot [expr {$cy - $w / 2.0 - 0.275}]
    set column [expr {[dict get $dev left] - 0.5}]
    set xlast [expr {[finger_x $dev [expr {$nf - 1}]] + 0.145}]
    foreach yrow [list $ytop $ybot] { hwire m1 [expr {$column - 0.13}] $xlast $yrow 0.23 }
    vwire m1 $column [expr {$ybot - 0.115}] [expr {$ytop + 0.115}] 0.26
    via12 $column $ytop
    stub $net $column $ytop m2
}

# source and drain buses: even stripes on the source net, odd stripes on the drain nets
# a drain list longer than two is a net for each odd stripe in turn
proc buses {dev snet dnets} {
    set w [dict get $dev w]
    set cy [dict get $dev cy]
    set nf [dict get $dev nf]
    set left [dict get $dev left]
    set right [dict get $dev right]
    set odd [expr {($nf + 1) / 2}]
    if {[llength $dnets] <= 2} {
        set pattern {}
        for {set k 0} {$k < $odd} {incr k} { lappend pattern [lindex $dnets [expr {$k % [llength $dnets]}]] }
    } else {
        set pattern $dnets
    }
    set nets [lsort -unique $pattern]
    set nets [lsort -command {apply {{a b} { upvar pattern p; expr {[lsearch $p $a] - [lsearch $p $b]}}}} $nets]
    if {$nf == 1} {
        set ys $cy
        set yd [list $cy]
    } elseif {[llength $nets] == 1} {
        set ys [expr {$cy + $w / 4.0}]
        set yd [list [expr {$cy - $w / 4.0}]]
    } else {
        set ys [expr {$cy + $w / 4.0}]
        set yd [list [expr {$cy - 0.1}] [expr {$cy - $w / 4.0 - 0.2}]]
    }

    # sources
    set xs [expr {$left - 1.3}]
    for {set j 0} {$j <= $nf} {incr j 2} { via12 [stripe_x $dev $j] $ys }
    hwire m2 $xs [stripe_x $dev [expr {$nf - ($nf % 2)}]] $ys 0.32
    stub $snet $xs $ys m2

    # drains, one column each right of the ring
    foreach dnet $nets y $yd k [list 0 1] {
        if {$dnet eq ""} { break }
        set xd [expr {$right + 0.5 + 0.8 * $k}]
        set first ""
        for {set i 0} {$i < $odd} {incr i} {
            if {[lindex $pattern $i] ne $dnet} { continue }
            set j [expr {2 * $i + 1}]
            via12 [stripe_x $dev $j] $y
            if {$first eq ""} { set first $j }
        }
        hwire m2 [stripe_x $dev $first] $xd $y 0.32
        via23 $xd $y
        stub $dnet $xd $y m3
    }
}

# body tie on the guard ring's left side
proc body {dev net} {
    set x [expr {[dict get $dev left] + 0.265}]
    set y [expr {[dict get $dev bottom] + 0.265}]
    lim1 $x $y
    via12 $x $y
    set xb [expr {[dict get $dev left] - 2.1}]
    hwire m2 $xb $x $y 0.32
    stub $net $xb $y m2
}

proc fet {name model w l nf x y gate source drains bulk} {
    set dev [mos $name $model $w $l $nf $x $y]
    gates $dev $gate
    buses $dev $source $drains
    body $dev $bulk
    return $dev
}

# high-resistance poly, folded into segments joined head to head
# the extractor adds 0.16 um to each body, so a body is drawn that much shorter
proc resistor {w l segments x y net_a net_b} {
    set body [expr {double($l) / $segments - 0.16}]
    set head 2.16
    set pitch [expr {$w + 1.5}]
    for {set s 0} {$s < $segments} {incr s} {
        set x1 [expr {$x + $s * $pitch}]
        set x2 [expr {$x1 + $w}]
        rect xhrpoly $x1 $y $x2 [expr {$y + $body}]
        rect xpc $x1 [expr {$y - $head}] $x2 $y
        rect xpc $x1 [expr {$y + $body}] $x2 [expr {$y + $body + $head}]
        rect li $x1 [expr {$y - $head}] $x2 $y
        rect li $x1 [expr {$y + $body}] $x2 [expr {$y + $body + $head}]
        set xc [expr {($x1 + $x2) / 2.0}]
        set lo($s) [list $xc [expr {$y - $head / 2.0}]]
        set hi($s) [list $xc [expr {$y + $body + $head / 2.0}]]
        lim1 {*}$lo($s)
        lim1 {*}$hi($s)
    }
    global row_top
    set row_top [expr {max($row_top, $y + $body + $head)}]

    # serpentine joints in m1
    for {set s 1} {$s < $segments} {incr s} {
        set p [expr {$s - 1}]
        if {$s % 2} { set a $hi($p); set b $hi($s) } else { set a $lo($p); set b $lo($s) }
        hwire m1 [lindex $a 0] [lindex $b 0] [lindex $a 1] 0.29
    }
    # ends: the first segment's foot and the last segment's free head
    set last [expr {$segments - 1}]
    set end_a $lo(0)
    set end_b [expr {$segments % 2 ? $hi($last) : $lo($last)}]
    foreach end [list $end_a $end_b] net [list $net_a $net_b] side {-1 1} {
        set xe [lindex $end 0]
        set ye [lindex $end 1]
        via12 $xe $ye
        set xs [expr {$side < 0 ? $x - 0.9 : $x + $last * $pitch + $w + 0.9}]
        hwire m2 $xe $xs $ye 0.32
        stub $net $xs $ye m2
    }
    return [expr {$x + $last * $pitch + $w + 1.5}]
}

# MIM units above the tracks: both plates come down to their tracks in m5
proc via45 {x y} { sq m4 $x $y 1.6; sq m5 $x $y 1.6; sq via4 $x $y 1.18 }
proc mim {name w l x y top bottom} {
    box [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l nx 1 ny 1
    select cell $name
    set b [box values]
    select clear
    set left [expr {[lindex $b 0] / 200.0}]
    set base [expr {[lindex $b 1] / 200.0}]
    # the top plate's m4 is full of via3, so its via4 sits on a tab above the unit
    set xt [expr {$left + $w / 2.0}]
    set yt [expr {$base + $l + 2.2}]
    vwire m4 $xt [expr {$base + $l - 0.5}] [expr {$yt + 0.8}] 1.6
    via45 $xt $yt
    stub $top $xt $yt m5
    set xb [expr {$left + 1.2}]
    vwire m3 $xb [expr {$base - 2.0}] [expr {$base + 0.5}] 1.6
    sq via3 $xb [expr {$base - 1.2}] 0.8
    via45 $xb [expr {$base - 1.2}]
    stub $bottom $xb [expr {$base - 1.2}] m5
    return [expr {[lindex $b 2] / 200.0}]
}

# tracks: one m4 line a net above the devices, each stub rising or falling onto it
proc tracks {base widths} {
    global stubs
    set y $base
    set ys [dict create]
    foreach net [lsort [dict keys $stubs]] {
        set width [expr {[dict exists $widths $net] ? [dict get $widths $net] : 0.6}]
        set y [expr {$y + $width / 2.0}]
        dict set ys $net $y
        set xs {}
        foreach s [dict get $stubs $net] { lappend xs [lindex $s 0] }
        hwire m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.8}] [expr {[tcl::mathfunc::max {*}$xs] + 0.8}] $y $width

        # the net's name on its track, so the merged extraction keeps the schematic's names for probes
        set xl [u [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]]
        box $xl [u $y] $xl [u $y]
        label $net c m4
        foreach s [dict get $stubs $net] {
            lassign $s x y0 layer
            switch $layer {
                m2 { vwire m2 $x $y0 $y 0.32; via23 $x $y; via34 $x $y }
                m3 { vwire m3 $x $y0 $y 0.40; via34 $x $y }
                m5 { vwire m5 $x $y0 $y 1.6; via45 $x $y }
            }
        }
        set y [expr {$y + $width / 2.0 + 0.5}]
    }
    return $ys
}

proc pin {name index x y} {
    box [u $x] [u $y] [u $x] [u $y]
    label $name c m4
    select area labels
    port make $index
    select clear
}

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
set index 1
foreach net {VDD VSS EN_BAL EN_OUT IB_BAL IB_OUT INP INN RFD} {
    set xs {}
    foreach s [dict get $stubs $net] { lappend xs [lindex $s 0] }
    pin $net $index [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] [dict get $track_y $net]
    incr index
}

select top cell
writeall force
gds write incaster_core.gds

# magic's full rule deck, each rule with its count
drc style drc(full)
drc check
drc catchup
foreach {why boxes} [drc listall why] { puts "drc: [llength $boxes] $why [lindex $boxes 0]" }
quit -noprompt
