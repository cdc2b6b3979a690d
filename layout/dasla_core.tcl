# SIZES
# Every resistor is res_high_po 5.73 um wide, the kit's best matched poly per area,
# with lengths from the dasla_ch schematic.
# Finger widths and counts follow the dasla_ch schematic. Resistor segments are equal
# within a resistor, and each half's resistors run as one snake from vdd to vdd, so
# rd_segments and rl_segments must be odd and rf_segments even to land xn and outp
# on the bottom ends. Pair finger counts are multiples of 4, the pair columns need
# m12_fingers of at least m34_fingers, and past 28 the input pair runs into the
# ground columns.
set pair_l        0.15
set pair_finger_w 5
set m12_fingers   8       ;# per device
set m34_fingers   8
set tail_l        0.5
set tail_finger_w 2
set tail_fingers  80      ;# per tail
set tail_rows     4
set res_w         5.73    ;# res_high_po's widest fixed width: least head and body mismatch per area
set rd_l 7.9 ; set rd_segments 1
set rf_l 23.7 ; set rf_segments 2
set rl_l 5.72 ; set rl_segments 1
set res_dummies   1       ;# per end of the bank

# SPACING
set lane_gap   0.2        ;# between metal2 lanes over a row
set row_gap    0.7        ;# poly pad to tap strip
set tap_h      0.17
set bus_h      0.5
set bus_pitch  2.0        ;# keeps the differential buses apart
set rail_h     2.0
set res_gap    0.6        ;# leaves 0.14 um of metal1 each side of a bus tap between heads
set edge_out   0.9        ;# row end to its gate column

foreach {count name} [list $rd_segments rd $rl_segments rl] {
    if {$count % 2 == 0} {error "${name}_segments must be odd"}
}
if {$rf_segments % 2} {error "rf_segments must be even"}
if {$m12_fingers % 4 || $m34_fingers % 4 || $m34_fingers < 8 || $m12_fingers < $m34_fingers || $m12_fingers > 28} {
    error "pair fingers must be multiples of 4 with 8 <= m34_fingers <= m12_fingers <= 28"
}

# HELPERS
# Every dummy is strapped to its row's source.
set dummy_hold 0
source ../../layout/draw.tcl

# Joins a gate's top and bottom lanes at the row end on one side, then runs up to a bus.
proc end_gate {name net s} {
    global bus reach
    lassign [end_join $name $net $s] xe low high
    lappend reach($net) $xe
    set bus_y $bus($net)
    rect m2 [expr {$xe - 0.18}] [expr {min($low, $bus_y) - 0.18}] [expr {$xe + 0.18}] [expr {max($high, $bus_y) + 0.18}]
}

# Joins a gate's top and bottom lanes through metal3 inside the row, then runs up to a bus.
proc inner_gate {name net x} {
    global row bus reach
    lappend reach($net) $x
    stack $x $row($name,top)
    stack $x $row($name,bottom)
    drop $x [list $row($name,bottom) $bus($net)]
}


# STAGE
cellname create dasla_ch
load dasla_ch

set tail_units [expr {2 * $tail_fingers / (2 * $tail_rows)}]
if {$tail_units % 4} {error "each tail row needs a multiple of four units"}
set m12 [fingers ABBA [expr {$m12_fingers / 2}]]
set m34 [fingers ABBA [expr {$m34_fingers / 2}]]
# The pairs' sources are strapped in the lower part of each contact and their drains in
# the upper part, because full-length straps side by side double the coupling from each
# drain to its source.
set pair_metal {viasrc +40 viadrn -60}

# rows from the bottom rail up
set y $rail_h
set tails {}
for {set r 0} {$r < $tail_rows} {incr r} {
    set pattern [string repeat [expr {$r % 2 ? "BAAB" : "ABBA"}] [expr {$tail_units / 4}]]
    set centre [expr {$y + $row_gap + $tail_finger_w / 2.0 + 0.44}]
    mos_row tail$r sky130_fd_pr__nfet_01v8 $tail_l $tail_finger_w [fingers $pattern 2] \
        {A vbn B vbn} {A s1 B s2} vss {vss s1 s2} 0 $centre
    lappend tails tail$r
    set y [expr {$centre + $tail_finger_w / 2.0 + 0.44 + $row_gap}]
    lappend taps $y
    set y [expr {$y + $tap_h}]
}
set centre [expr {$y + $row_gap + $pair_finger_w / 2.0 + 0.44}]
mos_row p1 sky130_fd_pr__nfet_01v8_lvt $pair_l $pair_finger_w $m12 \
    {A inp B inn} {A xn B xp} s1 {s1 {xn xp}} 0 $centre $pair_metal
set y [expr {$centre + $pair_finger_w / 2.0 + 0.44 + $row_gap}]
lappend taps $y
set y [expr {$y + $tap_h + $row_gap}]
set bus(inp) [expr {$y + $bus_h / 2}]
set bus(inn) [expr {$bus(inp) + $bus_pitch}]
set y [expr {$bus(inn) + $bus_h / 2 + $row_gap}]
lappend taps $y
set y [expr {$y + $tap_h}]
set centre [expr {$y + $row_gap + $pair_finger_w / 2.0 + 0.44}]
mos_row p2 sky130_fd_pr__nfet_01v8_lvt $pair_l $pair_finger_w $m34 \
    {A xn B xp} {A outp B outn} s2 {s2 {outp outn}} 0 $centre $pair_metal
set y [expr {$centre + $pair_finger_w / 2.0 + 0.44 + $row_gap}]
lappend taps $y
set y [expr {$y + $tap_h + $row_gap}]
foreach net {xn outn outp xp} {
    set bus($net) [expr {$y + $bus_h / 2}]
    set y [expr {$y + $bus_pitch}]
}
set bank_y [expr {$y + $row_gap}]

# resistor columns of one half, from the axis outwards: vdd, rl, outp, rf, xn, rd, vdd
set kinds {}
foreach kind {rl rf rd} {
    set segment_l [expr {[set ${kind}_l] / double([set ${kind}_segments])}]
    for {set j 0} {$j < [set ${kind}_segments]} {incr j} {lappend kinds [list $kind $segment_l]}
}
for {set j 0} {$j < $res_dummies} {incr j} {lappend kinds [list dummy $segment_l]}
set res_pitch [expr {$res_w + $res_gap}]
set half_w [expr {$res_pitch * ([llength $kinds] + 0.5) + 1.0}]
set tail_edge [expr {$row(tail0,x1) + $edge_out}]
set half_w [expr {max($half_w, $tail_edge + 3.0)}]

# HALF, DRAWN FOR THE LEFT AND MIRRORED
# Nets that differ between the halves are passed in; the pair rows are common
# centroid, so their lanes and gate lanes are shared by both halves.
proc half {s x_net out_net} {
    global row bus reach tails taps kinds res_w res_pitch bank_y half_w tail_edge rail_h
    global m12_fingers m34_fingers

    # pair gates at the row ends
    end_gate p1 inp $s
    end_gate p2 xn $s

    # Columns are placed a whole number of contact pitches from the axis, and each lies
    # over a source contact (an even number), so that none runs along a drain. P1's inn
    # gates rise two pitches out and its tail column two pitches into its outer units.
    # P2's outn column stands two pitches out, its outp column two pitches inside its
    # end and its tail column between them. P1's xn drains rise at its end source
    # contact, beyond every column of P2, on their lane carried one pitch out.
    set pitch $row(p1,pitch)
    inner_gate p1 inn [expr {$s * 2 * $pitch}]
    set x [expr {$s * $m12_fingers * $pitch}]
    rect m2 [expr {min($x, $x - $s * $pitch) - 0.2}] [expr {$row(p1,xn) - $row(p1,lane_h) / 2}] \
        [expr {max($x, $x - $s * $pitch) + 0.2}] [expr {$row(p1,xn) + $row(p1,lane_h) / 2}]
    foreach {name net count} [list p2 outn 2 p2 outp [expr {$m34_fingers - 2}] p1 xn $m12_fingers] {
        set x [expr {$s * $count * $pitch}]
        drop $x [list $row($name,$net) $bus($net)]
        lappend reach($net) $x
    }

    # tail currents to the pair sources
    set s1 [list $row(p1,s1)]
    set s2 [list $row(p2,s2)]
    set ground {}
    foreach name $tails {
        lappend s1 $row($name,s1)
        lappend s2 $row($name,s2)
        lappend ground $row($name,vss)
    }
    drop [expr {$s * ($m12_fingers / 2 + 2) * $pitch}] $s1
    drop [expr {$s * $m34_fingers / 2 * $pitch}] $s2

    # Ground columns tie the rail, the tail rows and the tap strips. The inner one stops
    # below the pairs, because a wide input pair brings its end gate column over it.
    set tail_taps [lrange $taps 0 [llength $tails]-1]
    foreach x [list [expr {$s * $tail_edge / 2}] [expr {$s * ($tail_edge - 2.2)}]] strips [list $tail_taps $taps] {
        foreach y [concat [expr {$rail_h / 2}] [lmap t $strips {expr {$t + 0.085}}]] {stack $x $y}
        drop $x $ground
        column $x [expr {$rail_h / 2}] [expr {[lindex $strips end] + 0.3}]
    }

    # tail gates to the vbn column and out to the cell edge
    set ys [join_tail_gates $s vbn]
    set x [expr {$s * $tail_edge}]
    set y [lindex $ys 0]
    rect m2 [expr {min($x, $s * $half_w)}] [expr {$y - 0.18}] [expr {max($x, $s * $half_w)}] [expr {$y + 0.18}]

    # resistor snake, bottom aligned
    set top 0
    set column 0
    foreach item $kinds {
        lassign $item kind l
        set x [expr {$s * ($res_pitch / 2.0 + $column * $res_pitch)}]
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 w $res_w l $l nx 1 guard 0]
        getcell $cell child ll parent [um [expr {$x - $res_w / 2.0}]] [um $bank_y]
        set y2 [magic::i2u [lindex [box values] 3]]
        lappend columns [list $kind $x $y2]
        set top [expr {max($top, $y2)}]
        incr column
    }
    set vdd_y [expr {$top + 1.0}]
    set hw [expr {$res_w / 2.0 - 0.2}]
    set real [lsearch -all -not -index 0 $columns dummy]
    foreach c $real {
        lassign [lindex $columns $c] kind x y2
        if {$c == [lindex $real end]} break
        set xn [lindex [lindex $columns [expr {$c + 1}]] 1]
        # series jumpers alternate between the bottom and top ends
        if {$c % 2} {
            set y2n [lindex [lindex $columns [expr {$c + 1}]] 2]
            rect m1 [expr {min($x, $xn)}] [expr {min($y2, $y2n) - 1.3}] [expr {max($x, $xn)}] [expr {min($y2, $y2n) - 0.5}]
            continue
        }
        rect m1 [expr {min($x, $xn)}] [expr {$bank_y + 0.5}] [expr {max($x, $xn)}] [expr {$bank_y + 1.3}]
        set kn [lindex [lindex $columns [expr {$c + 1}]] 0]
        if {$kind ne $kn} {
            set net [expr {"rd" in [list $kind $kn] ? $x_net : $out_net}]
            set xm [expr {($x + $xn) / 2.0}]
            rect m1 [expr {$xm - 0.14}] [expr {$bus($net) - 0.2}] [expr {$xm + 0.14}] [expr {$bank_y + 1.3}]
            via via1 $xm $bus($net)
            lappend reach($net) $xm
        }
    }

    # vdd ends and dummies
    foreach c [list 0 [lindex $real end]] {
        set x [lindex [lindex $columns $c] 1]
        rect m1 [expr {$x - $hw}] [expr {[lindex [lindex $columns $c] 2] - 1.0}] [expr {$x + $hw}] $vdd_y
    }
    foreach c [lsearch -all -index 0 $columns dummy] {
        set x [lindex [lindex $columns $c] 1]
        rect m1 [expr {$x - $hw}] [expr {$bank_y + 0.1}] [expr {$x + $hw}] $vdd_y
    }
    return $vdd_y
}

set vdd_y [half -1 xn outp]
half 1 xp outn

# centre gates, buses, taps and rails
inner_gate p2 xp 0
drop 0 [list $row(p1,xp) $row(p2,bottom)]

# Each bus runs only as far as its connections, and the inputs and outputs reach the
# cell edge, inputs on the left and outputs on the right.
foreach net {inp inn} {lappend reach($net) [expr {-$half_w + 0.3}]}
foreach net {outp outn} {lappend reach($net) [expr {$half_w - 0.3}]}
foreach net [array names bus] {
    set x1 [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.3}]
    rect m2 $x1 [expr {$bus($net) - $bus_h / 2}] $x2 [expr {$bus($net) + $bus_h / 2}]
}
# Taps stop short of the cell edge, because contacts may not abut between the two stages.
set tap_w [expr {$half_w - 0.5}]
foreach y $taps {tap_strip -$tap_w $tap_w $y}
box values [um -$tap_w] 0.3um [um $tap_w] [um [expr {$rail_h - 0.3}]]
sky130::subconn_draw
sky130::mcon_draw
rect m1 -$half_w 0 $half_w $rail_h
rect m1 -$half_w $vdd_y $half_w [expr {$vdd_y + $rail_h}]
set stage_h [expr {$vdd_y + $rail_h}]

# CORE
cellname create dasla_core
load dasla_core
box values 0um 0um 0um 0um
getcell dasla_ch child 0 0 parent 0um 0um
identify XCH1
getcell dasla_ch child 0 0 parent [um [expr {2 * $half_w}]] 0um
identify XCH2

# midp and midn across the joint
set joint $half_w
rect m2 [expr {$joint - 1.3}] [expr {$bus(inp) - $bus_h / 2}] $joint [expr {$bus(inp) + $bus_h / 2}]
rect m2 $joint [expr {$bus(outn) - $bus_h / 2}] [expr {$joint + 1.3}] [expr {$bus(outn) + $bus_h / 2}]
drop [expr {$joint - 1.0}] [list $bus(inp) $bus(outp)]
drop [expr {$joint + 1.0}] [list $bus(inn) $bus(outn)]

# PORTS
set right [expr {3 * $half_w}]
pin vdd m1 -$half_w $vdd_y [expr {-$half_w + 2}] [expr {$vdd_y + $rail_h}]
pin vss m1 -$half_w 0 [expr {-$half_w + 2}] $rail_h
pin vbn m2 -$half_w [expr {$row(tail0,top) - 0.18}] [expr {-$half_w + 0.5}] [expr {$row(tail0,top) + 0.18}]
pin inp m2 -$half_w [expr {$bus(inp) - 0.25}] [expr {-$half_w + 0.5}] [expr {$bus(inp) + 0.25}]
pin inn m2 -$half_w [expr {$bus(inn) - 0.25}] [expr {-$half_w + 0.5}] [expr {$bus(inn) + 0.25}]
pin outp m2 [expr {$right - 0.5}] [expr {$bus(outp) - 0.25}] $right [expr {$bus(outp) + 0.25}]
pin outn m2 [expr {$right - 0.5}] [expr {$bus(outn) - 0.25}] $right [expr {$bus(outn) + 0.25}]
pin midp m3 [expr {$joint - 1.2}] [expr {$bus(inp) + 0.5}] [expr {$joint - 0.8}] [expr {$bus(inp) + 0.9}]
pin midn m3 [expr {$joint + 0.8}] [expr {$bus(inn) + 0.5}] [expr {$joint + 1.2}] [expr {$bus(inn) + 0.9}]

# TAIL SOURCES
# A patch of each lane in the top cell carries the label of the schematic's net (ch1_s1 and
# so on), so that benches probe the tails by name even where the extraction is not matched
# to the schematic.
foreach stage {1 2} x [list 0 [expr {2 * $half_w}]] {
    foreach net {s1 s2} {
        set y $row(tail0,$net)
        set h [expr {$row(tail0,lane_h) / 2}]
        rect m2 [expr {$x - 0.2}] [expr {$y - $h}] [expr {$x + 0.2}] [expr {$y + $h}]
        label ch${stage}_$net center m2
    }
}

# OUTPUT
writeall force
gds write dasla_core.gds
puts "dasla_core [format %.2f [expr {4 * $half_w}]] x [format %.2f $stage_h] um"
quit -noprompt
