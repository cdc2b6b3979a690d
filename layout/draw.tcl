proc um {value} {format %.3fum $value}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {kind x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $kind]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::${kind}_draw
}

proc stack {x y} {via via1 $x $y ; via via2 $x $y}

proc column {x y1 y2} {rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2}

proc tap_strip {x1 x2 y} {
    global tap_h
    box values [um $x1] [um $y] [um $x2] [um [expr {$y + $tap_h}]]
    sky130::subconn_draw
    sky130::mcon_draw
}

# Units of a row, one letter a finger, with a dummy finger at each end.
proc fingers {pattern unit} {
    set owners D
    foreach letter [split $pattern ""] {append owners [string repeat $letter $unit]}
    return ${owners}D
}

# Splits a list of net and position pairs into runs of one net.
proc runs {pairs} {
    set result {}
    foreach {net x} $pairs {
        if {[llength $result] && [lindex $result end 0] eq $net} {
            lset result end 2 $x
        } else {
            lappend result [list $net $x $x]
        }
    }
    return $result
}

# One generated device holds a whole row centred on xc. Each finger's gate and each
# diffusion contact is wired here, odd contacts on the source, so one row can hold
# several devices, with a dummy finger at each end. A lane slot may hold several nets,
# each drawn only over its own contacts.
proc mos_row {name device l w owners gates drains source lanes xc y {options {}}} {
    global row lane_gap row_gap dummy_hold
    # The kit generator puts contacts at a pitch of max(l, 0.19) + 0.29 and gate contacts
    # 0.275 beyond the diffusion, alternating bottom and top below l = 0.26.
    set nf [string length $owners]
    set pitch [expr {max($l, 0.19) + 0.29}]
    set split [expr {$l < 0.26}]
    set cell [magic::gencell_makecell sky130::$device w $w l $l nf $nf guard 0 {*}$options]
    getcell $cell child 0 0 parent [um $xc] [um $y]

    set x0 [expr {$xc - $nf * $pitch / 2.0}]
    set row($name,x0) $x0
    set row($name,x1) [expr {$xc + $nf * $pitch / 2.0}]
    set row($name,pitch) $pitch
    set row($name,top) [expr {$y + $w / 2.0 + 0.275}]
    set row($name,bottom) [expr {$y - $w / 2.0 - 0.275}]

    # contacts to metal2 lanes
    set contacts {}
    for {set k 1} {$k < $nf} {incr k} {
        set net $source
        if {$k % 2 == 0} {set net [dict get $drains [string index $owners [expr {$k - 1}]]]}
        lappend contacts $net [expr {$x0 + $k * $pitch}]
    }
    set count [llength $lanes]
    set height [expr {min(1.0, double($w) / $count - $lane_gap)}]
    set row($name,lane_h) $height
    foreach slot $lanes index [lsearch -all $lanes *] {
        set ly [expr {$y + ($index - ($count - 1) / 2.0) * $w / $count}]
        set pairs {}
        foreach {net x} $contacts {
            if {$net ni $slot} continue
            set row($name,$net) $ly
            via via1 $x $ly
            lappend pairs $net $x
        }
        foreach run [runs $pairs] {
            lassign $run net x1 x2
            set row($name,$net,x) [list $x1 $x2]
            rect m2 [expr {$x1 - 0.2}] [expr {$ly - $height / 2}] [expr {$x2 + 0.2}] [expr {$ly + $height / 2}]
        }
    }

    # Outer contacts are strapped to their neighbours over the dummy gate where the
    # source is vss or dummy_hold is 0. Elsewhere each dummy is held off, its gate and
    # outer contact taken up to the tap strip, because Magic gives a dummy with every
    # terminal on one net the junction area of the whole net.
    set sy $row($name,$source)
    set tap_y [expr {$y + $w / 2.0 + 0.44 + $row_gap}]
    foreach k [list 0 [expr {$nf - 1}]] xk [list $x0 [expr {$x0 + $nf * $pitch}]] {
        if {$source eq "vss" || !$dummy_hold} {
            set xs [expr {$x0 + $k * $pitch}]
            rect m1 [expr {$xs - 0.115}] [expr {$sy - 0.13}] [expr {$xs + $pitch + 0.115}] [expr {$sy + 0.13}]
        } else {
            rect m1 [expr {$xk - 0.115}] [expr {$y - $w / 2.0}] [expr {$xk + 0.115}] [expr {$tap_y + 0.17}]
        }
    }

    # gate lanes in metal1 over runs of pads with one net
    foreach side {top bottom} {
        set pairs {}
        for {set i 1} {$i < $nf - 1} {incr i} {
            set padside [expr {$split && $i % 2 == 0 ? "bottom" : "top"}]
            if {$padside ne $side} continue
            lappend pairs [dict get $gates [string index $owners $i]] [expr {$x0 + ($i + 0.5) * $pitch}]
        }
        set py $row($name,$side)
        foreach run [runs $pairs] {
            lassign $run net x1 x2
            rect m1 [expr {$x1 - 0.145}] [expr {$py - 0.115}] [expr {$x2 + 0.145}] [expr {$py + 0.115}]
            lappend row($name,$net,$side) $x1 $x2
        }
    }

    # dummy gates tied to their outer contact
    foreach i [list 0 [expr {$nf - 1}]] k [list 0 $nf] {
        set side [expr {$split && $i % 2 == 0 ? "bottom" : "top"}]
        set xk [expr {$x0 + $k * $pitch}]
        set px [expr {$x0 + ($i + 0.5) * $pitch}]
        set py $row($name,$side)
        rect m1 [expr {$xk - 0.115}] [expr {min($py, $y - $w / 2.0)}] [expr {$xk + 0.115}] [expr {max($py, $y + $w / 2.0)}]
        rect m1 [expr {min($xk, $px) - 0.115}] [expr {$py - 0.115}] [expr {max($xk, $px) + 0.115}] [expr {$py + 0.115}]
    }
}

# Joins a gate's top and bottom lanes at the row end on side s, in metal2 at xe, and
# returns the span of the join.
proc end_join {name net s} {
    global row edge_out
    set xe [expr {$s < 0 ? $row($name,x0) - $edge_out : $row($name,x1) + $edge_out}]
    set ys {}
    foreach side {top bottom} {
        if {![info exists row($name,$net,$side)]} continue
        set ends $row($name,$net,$side)
        set xo [expr {$s < 0 ? [lindex $ends 0] - 0.145 + 0.18 : [lindex $ends end] + 0.145 - 0.18}]
        via via1 $xo $row($name,$side)
        rect m2 [expr {min($xo, $xe) - 0.13}] [expr {$row($name,$side) - 0.18}] [expr {max($xo, $xe) + 0.13}] [expr {$row($name,$side) + 0.18}]
        lappend ys $row($name,$side)
    }
    return [list $xe [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

# A metal3 column from one lane or bus to others, with a via2 on each.
proc drop {x ys} {
    foreach y $ys {via via2 $x $y}
    column $x [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make
}

proc mark {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
}

proc ntap_strip {x1 x2 y} {
    global tap_h
    box values [um $x1] [um $y] [um $x2] [um [expr {$y + $tap_h}]]
    paint nsc
    box grow e 0.08um
    box grow w 0.08um
    paint li
    box grow e 0.04um
    box grow w 0.04um
    paint nsd
    box values [um $x1] [um $y] [um $x2] [um [expr {$y + $tap_h}]]
    sky130::mcon_draw
}

# Routes of an ABBA pair row for both halves: the near gate joined at the row's ends,
# the far gate down the middle, and each drain to its bus.
proc abba_pair_routes {near far end_finger} {
    global pitch row bus reach
    foreach s {-1 1} {
        lassign [end_join pair $near $s] xe y1 y2
        rect m2 [expr {$xe - 0.18}] [expr {$y1 - 0.18}] [expr {$xe + 0.18}] [expr {$bus($near) + 0.18}]
        lappend reach($near) $xe

        set x [expr {$s * 2 * $pitch}]
        stack $x $row(pair,top)
        stack $x $row(pair,bottom)
        drop $x [list $row(pair,bottom) $bus($far)]
        lappend reach($far) $x

        set x [expr {$s * 4 * $pitch}]
        drop $x [list $row(pair,outp) $bus(outp)]
        lappend reach(outp) $x

        set x [expr {$s * $end_finger * $pitch}]
        set h [expr {$row(pair,lane_h) / 2}]
        rect m2 [expr {min($x, $x - $s * $pitch) - 0.2}] [expr {$row(pair,outn) - $h}] \
            [expr {max($x, $x - $s * $pitch) + 0.2}] [expr {$row(pair,outn) + $h}]
        drop $x [list $row(pair,outn) $bus(outn)]
        lappend reach(outn) $x
    }
}

# Tail gates of every row in tails joined at the row ends on side s to a metal2 line at
# the tail edge; returns the rows' gate heights.
proc join_tail_gates {s net} {
    global row tails tail_edge
    set ys {}
    foreach name $tails {
        set ends $row($name,$net,top)
        set xo [expr {$s < 0 ? [lindex $ends 0] + 0.035 : [lindex $ends end] - 0.035}]
        via via1 $xo $row($name,top)
        rect m2 [expr {min($xo, $s * $tail_edge) - 0.13}] [expr {$row($name,top) - 0.18}] \
            [expr {max($xo, $s * $tail_edge) + 0.13}] [expr {$row($name,top) + 0.18}]
        lappend ys $row($name,top)
    }
    set x [expr {$s * $tail_edge}]
    rect m2 [expr {$x - 0.18}] [expr {[lindex $ys 0] - 0.18}] [expr {$x + 0.18}] [expr {[lindex $ys end] + 0.18}]
    return $ys
}

# Substrate strip under the vss rail, the vss and vdd rails and their pins; returns the
# cell height.
proc supply_rails {tap_w} {
    global half_w rail_h vdd_y
    box values [um -$tap_w] 0.3um [um $tap_w] [um [expr {$rail_h - 0.3}]]
    sky130::subconn_draw
    sky130::mcon_draw
    rect m1 -$half_w 0 $half_w $rail_h
    rect m1 -$half_w $vdd_y $half_w [expr {$vdd_y + $rail_h}]
    pin vdd m1 -$half_w $vdd_y [expr {-$half_w + 2}] [expr {$vdd_y + $rail_h}]
    pin vss m1 -$half_w 0 [expr {-$half_w + 2}] $rail_h
    return [expr {$vdd_y + $rail_h}]
}

# Both ends of a row's gate net taken up to one metal2 strap at height y; returns the
# x of the two ends, left first.
proc strap_row_ends {name net y} {
    set ends {}
    foreach s {-1 1} {
        lassign [end_join $name $net $s] xe y1 y2
        rect m2 [expr {$xe - 0.18}] [expr {$y1 - 0.18}] [expr {$xe + 0.18}] [expr {$y + 0.18}]
        lappend ends $xe
    }
    rect m2 [expr {[lindex $ends 0] - 0.18}] [expr {$y - 0.18}] [expr {[lindex $ends 1] + 0.18}] [expr {$y + 0.18}]
    return $ends
}

# A row of count equal resistor segments of the kit's device, centred on the axis at
# bank_y; returns the height of their top and the centre of each segment, left first.
proc resistor_bank {device count length} {
    global res_w res_gap bank_y
    set pitch [expr {$res_w + $res_gap}]
    set centres {}
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {($index - ($count - 1) / 2.0) * $pitch}]
        set cell [magic::gencell_makecell sky130::$device w $res_w l $length nx 1 guard 0]
        getcell $cell child ll parent [um [expr {$x - $res_w / 2.0}]] [um $bank_y]
        set top [magic::i2u [lindex [box values] 3]]
        lappend centres $x
    }
    return [list $top $centres]
}
