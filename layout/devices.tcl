# drawing procedures shared by the cell scripts in layout/
# each script sources this file, then calls start, places its devices and calls finish

# open a fresh cell in $LAYOUT_OUT, keeping other cells' files
proc start {cell} {
    cd $::env(LAYOUT_OUT)
    foreach stale [glob -nocomplain $cell.mag $cell.gds] { file delete $stale }
    load $cell -force
    snap internal
    box 0 0 0 0
}

# write the cell and its generated devices, then print magic's full-rule drc, one line a rule that fails
proc finish {cell} {
    select top cell
    writeall force
    gds write $cell.gds
    drc style drc(full)
    drc check
    drc catchup
    foreach {why boxes} [drc listall why] { puts "drc: [llength $boxes] $why [lindex $boxes 0]" }
}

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

    set feet {}
    set heads {}
    for {set s 0} {$s < $segments} {incr s} { lappend feet $lo($s); lappend heads $hi($s) }
    return [join_segments $feet $heads $x $pitch $w $net_a $net_b]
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

# serpentine joints in m1 between the segments' foot and head contacts, and both ends as m2 stubs
proc join_segments {feet heads x pitch w net_a net_b} {
    set segments [llength $feet]
    for {set s 1} {$s < $segments} {incr s} {
        set p [expr {$s - 1}]
        if {$s % 2} {
            set a [lindex $heads $p]; set b [lindex $heads $s]
        } else {
            set a [lindex $feet $p]; set b [lindex $feet $s]
        }
        hwire m1 [lindex $a 0] [lindex $b 0] [lindex $a 1] 0.29
    }

    # ends: the first segment's foot and the last segment's free head
    set last [expr {$segments - 1}]
    set end_a [lindex $feet 0]
    if {$segments % 2} { set end_b [lindex $heads $last] } else { set end_b [lindex $feet $last] }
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

# ports on their tracks, in the schematic's order
proc ports {nets track_y} {
    global stubs
    set index 1
    foreach net $nets {
        set xs {}
        foreach s [dict get $stubs $net] { lappend xs [lindex $s 0] }
        pin $net $index [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] [dict get $track_y $net]
        incr index
    }
}

# reference cell: devices whose drain stripes serve several nets, n+ diffusion resistors, substrate taps

# a coordinate on the 5 nm grid, so that a via stays centred on its pads
proc grid {v} { expr {round($v * 200.0) / 200.0} }

# source and drain buses as in buses, with a drain level below the middle and a drain column for each net
# pattern names the net of every odd stripe in turn; every level is snapped to the grid, for widths such as 18.65
proc interleaved_buses {dev snet pattern} {
    set w [dict get $dev w]
    set cy [dict get $dev cy]
    set nf [dict get $dev nf]
    set left [dict get $dev left]
    set right [dict get $dev right]
    if {[llength $pattern] != ($nf + 1) / 2} { error "[dict get $dev name]: [llength $pattern] drain nets for $nf fingers" }
    set nets {}
    foreach net $pattern { if {$net ni $nets} { lappend nets $net } }
    if {0.1 + 0.8 * ([llength $nets] - 1) + 0.16 > $w / 2.0} { error "[dict get $dev name]: no room for [llength $nets] drain levels" }

    # sources
    set ys [grid [expr {$cy + $w / 4.0}]]
    set xs [grid [expr {$left - 1.3}]]
    for {set j 0} {$j <= $nf} {incr j 2} { via12 [grid [stripe_x $dev $j]] $ys }
    hwire m2 $xs [grid [stripe_x $dev [expr {$nf - ($nf % 2)}]]] $ys 0.32
    stub $snet $xs $ys m2

    # drains
    set k 0
    foreach dnet $nets {
        set y [grid [expr {$cy - 0.1 - 0.8 * $k}]]
        set xd [grid [expr {$right + 0.5 + 0.8 * $k}]]
        set first ""
        for {set i 0} {$i < [llength $pattern]} {incr i} {
            if {[lindex $pattern $i] ne $dnet} { continue }
            set j [expr {2 * $i + 1}]
            via12 [grid [stripe_x $dev $j]] $y
            if {$first eq ""} { set first $j }
        }
        hwire m2 [grid [stripe_x $dev $first]] $xd $y 0.32
        via23 $xd $y
        stub $dnet $xd $y m3
        incr k
    }
}

proc interleaved_fet {name model w l nf x y gate source pattern bulk} {
    set dev [mos $name $model $w $l $nf $x $y]
    gates $dev $gate
    interleaved_buses $dev $source $pattern
    body $dev $bulk
    return $dev
}

# n+ diffusion resistor, folded into segments joined head to head
# the extractor takes each body as drawn, so the bodies add up to l
proc diffusion_resistor {w l segments x y net_a net_b} {
    set body [expr {double($l) / $segments}]
    set head 0.65
    set reach 0.455
    set pitch [expr {$w + 1.5}]
    set count [expr {max(1, int(($w - 0.12 + 0.17) / 0.34))}]
    for {set s 0} {$s < $segments} {incr s} {
        set x1 [expr {$x + $s * $pitch}]
        set x2 [expr {$x1 + $w}]
        set xc [expr {($x1 + $x2) / 2.0}]
        rect rdn $x1 $y $x2 [expr {$y + $body}]
        rect ndiff $x1 [expr {$y - $head}] $x2 $y
        rect ndiff $x1 [expr {$y + $body}] $x2 [expr {$y + $body + $head}]
        set lo($s) [list $xc [expr {$y - $reach}]]
        set hi($s) [list $xc [expr {$y + $body + $reach}]]
        foreach end [list $lo($s) $hi($s)] {
            set yc [lindex $end 1]
            for {set c 0} {$c < $count} {incr c} {
                sq ndc [expr {$xc + ($c - ($count - 1) / 2.0) * 0.34}] $yc 0.17
            }
            set half [expr {($count - 1) * 0.17 + 0.085 + 0.08}]
            rect li [expr {$xc - $half}] [expr {$yc - 0.085}] [expr {$xc + $half}] [expr {$yc + 0.085}]
            lim1 $xc $yc
        }
    }
    global row_top
    set row_top [expr {max($row_top, $y + $body + $head)}]

    set feet {}
    set heads {}
    for {set s 0} {$s < $segments} {incr s} { lappend feet $lo($s); lappend heads $hi($s) }
    return [join_segments $feet $heads $x $pitch $w $net_a $net_b]
}

# p+ substrate tap along a row of resistors, tied to its net at the left end
proc substrate_tap {x1 x2 y net} {
    rect psd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    set count [expr {int(($x2 - $x1 - 0.3) / 0.5)}]
    for {set c 0} {$c <= $count} {incr c} { sq psc [expr {$x1 + 0.235 + $c * 0.5}] $y 0.17 }
    rect li $x1 [expr {$y - 0.085}] [expr {$x1 + 0.235 + $count * 0.5 + 0.165}] [expr {$y + 0.085}]
    lim1 [expr {$x1 + 0.235}] $y
    via12 [expr {$x1 + 0.235}] $y
    hwire m2 [expr {$x1 - 1.0}] [expr {$x1 + 0.235}] $y 0.32
    stub $net [expr {$x1 - 1.0}] $y m2
}

# high-resistance poly lying along the row, one body between two heads, each head's stub falling to its track
# a long resistor kept in one body carries one pair of heads, as its schematic does
proc horizontal_resistor {w l x y net_a net_b} {
    set body [expr {double($l) - 0.16}]
    set head 2.16
    set x1 [expr {$x + $head}]
    set x2 [expr {$x1 + $body}]
    rect xhrpoly $x1 $y $x2 [expr {$y + $w}]
    set yc [expr {$y + $w / 2.0}]
    foreach start [list $x $x2] net [list $net_a $net_b] {
        rect xpc $start $y [expr {$start + $head}] [expr {$y + $w}]
        rect li $start $y [expr {$start + $head}] [expr {$y + $w}]
        set xc [expr {$start + $head / 2.0}]
        lim1 $xc $yc
        via12 $xc $yc
        stub $net $xc $yc m2
    }
    return [expr {$x2 + $head}]
}

# passive cells (incaster_match, incaster_decap)

# substrate tap, for a cell with no transistor ring to tie its substrate to the ground
proc tap {x y net} {
    rect psd [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    sq psc $x $y 0.17
    lim1 $x $y
    via12 $x $y
    stub $net $x $y m2
}

# MOS capacitor fingers with their gates strapped at one end or both (ends 1 or 2)
# the gate rows are strapped in m2 and joined outside the ring at both sides, and source, drain and ring share
# one m2 bus, because all three are the bulk net
proc capacitor_fingers {name model w l nf ends x y gate bulk} {
    set dev [mos $name $model $w $l $nf $x $y]
    set cy [dict get $dev cy]
    set left [dict get $dev left]
    set right [dict get $dev right]
    set ytop [expr {$cy + $w / 2.0 + 0.275}]
    set ybot [expr {$cy - $w / 2.0 - 0.275}]
    set reach [expr {$l / 2.0 - 0.5}]

    # gates
    set strapped [expr {$ends == 2 ? [list $ytop $ybot] : [list $ytop]}]
    foreach yrow $strapped {
        hwire m1 [expr {[finger_x $dev 0] - 0.145}] [expr {[finger_x $dev [expr {$nf - 1}]] + 0.145}] $yrow 0.23
        hwire m2 [expr {$left - 0.7}] [expr {$right + 0.7}] $yrow 0.4
        for {set i 0} {$i < $nf} {incr i} {
            foreach dx [list [expr {-$reach}] 0.0 $reach] { via12 [expr {[finger_x $dev $i] + $dx}] $yrow }
        }
    }
    foreach xside [list [expr {$left - 0.5}] [expr {$right + 0.5}]] {
        vwire m2 $xside [expr {[tcl::mathfunc::min {*}$strapped] - 0.2}] [expr {$ytop + 0.2}] 0.4
        stub $gate $xside $ytop m2
    }

    # source, drain and ring
    set xring [expr {$left + 0.265}]
    lim1 $xring $cy
    via12 $xring $cy
    for {set j 0} {$j <= $nf} {incr j} { via12 [stripe_x $dev $j] $cy }
    hwire m2 $xring [stripe_x $dev $nf] $cy 1.0
    for {set j 0} {$j <= $nf} {incr j 4} {
        via23 [stripe_x $dev $j] $cy
        stub $bulk [stripe_x $dev $j] $cy m3
    }
    global row_top
    set row_top [expr {max($row_top, [dict get $dev top])}]
    return $dev
}

# n+ poly resistor of w by l, current along y, with a contact head of the given depth at each end
# each head is stacked up to m5 over its whole width, because for a resistor of a few ohm the contacts and
# the metal along a head would otherwise be a large part of the value and are not extracted
proc poly_resistor {w l head x y} {
    rect mrp1 $x $y [expr {$x + $w}] [expr {$y + $l}]
    set centres {}
    foreach y1 [list [expr {$y - $head}] [expr {$y + $l}]] {
        set y2 [expr {$y1 + $head}]
        rect poly $x $y1 [expr {$x + $w}] $y2
        foreach {layer inset} {pc 0.3 li 0.22 mcon 0.3 m1 0.24 via1 0.4 m2 0.24 via2 0.4 m3 0.24 via3 0.4 m4 0.24
                               via4 0.6 m5 0.24} {
            rect $layer [expr {$x + $inset}] [expr {$y1 + $inset}] [expr {$x + $w - $inset}] [expr {$y2 - $inset}]
        }
        lappend centres [expr {($y1 + $y2) / 2.0}]
    }
    global row_top
    set row_top [expr {max($row_top, $y + $l + $head)}]
    return $centres
}

# unit arrays
# identical single-finger transistors, copies of one generated cell, in rows inside a substrate ring
# each row has its gate tracks above it and its source and drain tracks below it in m2, and every
# track runs out to an m3 spine of its net at the side, which rises to the net's m4 track

# via pads long along a horizontal track
proc via12_along {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    sq via1 $x $y 0.26
}

# a generated unit with its gate contact on top, lower left corner at x y
# the first call generates the cell and every later one copies it
set unit_templates [dict create]
proc unit_at {model w l x y} {
    global unit_templates
    set key [list $model $w $l]
    if {![dict exists $unit_templates $key]} {
        set name unit_[string map {. p} "${model}_${w}_${l}"]
        box [u $x] [u $y] [u $x] [u $y]
        magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 m 1 guard 0 full_metal 1 topc 1 botc 0
        dict set unit_templates $key $name
        return
    }
    select cell [dict get $unit_templates $key]
    copy to [u $x] [u $y]
    select clear
}

# rows: a list of rows, top first, each a list of cells, each {gate source drain} or dummy
# the units between a row's end dummies share their stripes, source and drain in turn, so all of them
# have one source net and one drain net; each row is centred on the widest
# gate_spines and sd_spines: net -> x of its spine, outside the ring; tracks follow their order
# a dummy's gate, source and drain are tied in m1 to the tap strip above its row
# returns the ring's extent {left bottom right top}
proc unit_array {model w l x0 top rows gate_spines sd_spines} {
    set pitch_track 0.46
    set pitch_sd 1.4
    set row_gap 1.4
    set ring_gap 1.0

    # the generator's unit: stripes at l/2 + 0.145 either side of the centre over the diffusion,
    # which starts 0.13 above the cell's bottom, and the gate contact's metal 0.16 above the diffusion
    set unit_w [expr {$l + 0.58}]
    set pitch [expr {$unit_w + 0.27}]
    set shared [expr {$l + 0.29}]
    set half [expr {$unit_w / 2.0}]
    set stripe [expr {$l / 2.0 + 0.145}]
    set stripe_low 0.13
    set stripe_high [expr {0.13 + $w}]
    set gate_low [expr {$stripe_high + 0.16}]
    set gate_high [expr {$gate_low + 0.23}]

    # each row's width, and the widest
    set widths {}
    foreach row $rows {
        set dummies [llength [lsearch -all -exact $row dummy]]
        set units [expr {[llength $row] - $dummies}]
        lappend widths [expr {$dummies * $pitch + $units * $shared + 0.29}]
    }
    set widest [tcl::mathfunc::max {*}$widths]
    set right_edge [expr {$x0 + $widest}]

    set y [expr {$top - $ring_gap - 0.5}]
    set lowest [dict create]
    foreach row $rows width $widths {
        set gate_nets {}
        set sd_nets {}
        foreach cell $row {
            if {$cell eq "dummy"} { continue }
            lassign $cell gate source drain
            lappend gate_nets $gate
            lappend sd_nets $source $drain
        }

        # gate tracks, units, source and drain tracks
        set gate_y [dict create]
        foreach net [dict keys $gate_spines] {
            if {[lsearch -exact $gate_nets $net] < 0} { continue }
            dict set gate_y $net $y
            set y [expr {$y - $pitch_track}]
        }
        set unit_y [expr {$y + $pitch_track - 0.43 - $gate_high}]
        set y [expr {$unit_y + $stripe_low - 0.43}]
        set sd_y [dict create]
        foreach net [dict keys $sd_spines] {
            if {[lsearch -exact $sd_nets $net] < 0} { continue }
            dict set sd_y $net $y
            set y [expr {$y - $pitch_sd}]
        }
        set y [expr {$y + $pitch_sd - $row_gap}]

        # a tap strip above the units, joined to the ring in li, keeps every unit near a substrate tie
        set tap_y [expr {$unit_y + $gate_high + 0.55}]
        rect psd [expr {$x0 - $ring_gap}] [expr {$tap_y - 0.225}] [expr {$right_edge + $ring_gap}] [expr {$tap_y + 0.225}]
        hwire li [expr {$x0 - $ring_gap + 0.25}] [expr {$right_edge + $ring_gap - 0.25}] $tap_y 0.25
        for {set xt [expr {$x0 - 0.3}]} {$xt < $right_edge + 0.3} {set xt [expr {$xt + 1.0}]} { sq psc $xt $tap_y 0.17 }

        set x [expr {$x0 + round(($widest - $width) / 2.0 * 200.0) / 200.0}]
        set stripe_index -1
        set run_nets {}
        foreach cell $row {
            if {$cell eq "dummy"} {
                if {$stripe_index >= 0} { set x [expr {$x + 0.29 + 0.27}]; set stripe_index -1 }
                unit_at $model $w $l $x $unit_y
                set xl [expr {$x + $half - $stripe}]
                rect m1 [expr {$xl - 0.115}] [expr {$unit_y + $stripe_low}] [expr {$x + $half - 0.29}] [expr {$tap_y + 0.15}]
                rect m1 [expr {$xl - 0.115}] [expr {$unit_y + $stripe_low - 0.13}] [expr {$x + $half + $stripe + 0.115}] [expr {$unit_y + $stripe_low + 0.07}]
                sq mcon [expr {($xl - 0.115 + $x + $half - 0.29) / 2.0}] $tap_y 0.17
                set x [expr {$x + $pitch}]
                continue
            }

            # a unit of the run: its left stripe is shared with the unit before it
            lassign $cell gate source drain
            if {$stripe_index < 0} {
                set run_nets [list $source $drain]
                set stripe_index 0
            } elseif {[list $source $drain] ne $run_nets} {
                error "unit_array: a run of units with more than one source or drain net"
            }
            unit_at $model $w $l $x $unit_y
            set yg [dict get $gate_y $gate]
            vwire m1 [expr {$x + $half}] [expr {$unit_y + $gate_low + 0.1}] $yg 0.26
            via12_along [expr {$x + $half}] $yg
            foreach j [list $stripe_index [expr {$stripe_index + 1}]] xt [list [expr {$x + $half - $stripe}] [expr {$x + $half + $stripe}]] {
                if {$j == $stripe_index && $j > 0} { continue }
                set yt [dict get $sd_y [lindex $run_nets [expr {$j % 2}]]]
                vwire m1 $xt $yt [expr {$unit_y + $stripe_high - 0.1}] 0.23
                via12_along $xt $yt
            }
            incr stripe_index
            set x [expr {$x + $shared}]
        }

        # tracks out to the spines
        foreach tracks_y [list $gate_y $sd_y] spines [list $gate_spines $sd_spines] {
            foreach {net yt} $tracks_y {
                set xs [dict get $spines $net]
                hwire m2 [expr {min($xs, $x0)}] [expr {max($xs, $right_edge)}] $yt 0.14
                via23 $xs $yt
                dict lappend lowest [list $net $xs] $yt
            }
        }
    }
    set bottom [expr {$y - $ring_gap + 0.5}]

    # spines, each rising from its lowest track to the net's m4 track
    foreach {spine ys} $lowest {
        lassign $spine net xs
        vwire m3 $xs [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] $top 0.4
        stub $net $xs $top m3
    }

    # substrate ring, tied to VSS at its top left corner
    set left [expr {$x0 - $ring_gap}]
    set right [expr {$right_edge + $ring_gap}]
    rect psd $left $bottom $right [expr {$bottom + 0.5}]
    rect psd $left [expr {$top - 0.5}] $right $top
    rect psd $left $bottom [expr {$left + 0.5}] $top
    rect psd [expr {$right - 0.5}] $bottom $right $top
    set ring_l [expr {$left + 0.25}]
    set ring_r [expr {$right - 0.25}]
    set ring_b [expr {$bottom + 0.25}]
    set ring_t [expr {$top - 0.25}]
    foreach layer {li m1} width {0.33 0.29} {
        hwire $layer $ring_l $ring_r $ring_b $width
        hwire $layer $ring_l $ring_r $ring_t $width
        vwire $layer $ring_l $ring_b $ring_t $width
        vwire $layer $ring_r $ring_b $ring_t $width
    }
    for {set xt [expr {$ring_l + 0.4}]} {$xt < $ring_r - 0.3} {set xt [expr {$xt + 1.0}]} {
        foreach yt [list $ring_b $ring_t] { sq psc $xt $yt 0.17; sq mcon $xt $yt 0.17 }
    }
    for {set yt [expr {$ring_b + 0.4}]} {$yt < $ring_t - 0.3} {set yt [expr {$yt + 1.0}]} {
        foreach xt [list $ring_l $ring_r] { sq psc $xt $yt 0.17; sq mcon $xt $yt 0.17 }
    }
    via12 $ring_l $ring_t
    stub VSS $ring_l $ring_t m2

    global row_top
    set row_top [expr {max($row_top, $top)}]
    return [list $left $bottom $right $top]
}

# tracks with room
# as tracks, with the nets in apart given the extra clearance on both sides of their track, for
# signal nets whose coupling to their neighbours costs bandwidth, and the nets in first at the
# bottom in their order, nearest the devices, so that the stubs rising to them cross no other track
proc tracks_apart {base widths apart clearance {first {}}} {
    global stubs
    set y $base
    set ys [dict create]
    set order {}
    foreach net $first { if {[dict exists $stubs $net]} { lappend order $net } }
    foreach net [lsort [dict keys $stubs]] { if {[lsearch -exact $first $net] < 0} { lappend order $net } }
    foreach net $order {
        set width [expr {[dict exists $widths $net] ? [dict get $widths $net] : 0.6}]
        set extra [expr {[lsearch -exact $apart $net] >= 0 ? $clearance : 0.0}]
        set y [expr {$y + $extra + $width / 2.0}]
        dict set ys $net $y
        set xs {}
        foreach s [dict get $stubs $net] { lappend xs [lindex $s 0] }
        hwire m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.8}] [expr {[tcl::mathfunc::max {*}$xs] + 0.8}] $y $width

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
        set y [expr {$y + $width / 2.0 + 0.5 + $extra}]
    }
    return $ys
}
