# SIZES
# Devices and resistors follow the dasla_input schematic. The tail keeps the 2 um finger
# of the bias cell's mirror units, so that its ratio to vbn's reference stays exact, and
# its 110 fingers fill five rows of 22 so that every row ends on a vss contact.
set pair_l        0.15
set pair_finger_w 5
set pair_fingers  12      ;# per device
set tail_l        0.5
set tail_finger_w 2
set tail_fingers  110
set tail_rows     5
set switch_l      0.35
set switch_finger_w 10
set switch_fingers 10
set hold_finger_w 2       ;# two fingers make the schematic's 4 um
set inverter_l    0.15
set term_w 10 ; set term_l 10
set load_l        12.43
set res_w         5.73
set cap_side      20

# SPACING
set lane_gap   0.2
set row_gap    0.7
set tap_h      0.17
set bus_h      0.5
set bus_pitch  2.0
set rail_h     2.0
set res_gap    0.6
set edge_out   0.9
set term_x     18.0       ;# termination centres, one each side
set switch_x   27.2       ;# switch row centres
set inverter_x -17.0
set supply_x   32.9       ;# vdd columns of the switch wells
set half_w     33.6

set tail_per_row [expr {$tail_fingers / $tail_rows}]
if {$tail_fingers % $tail_rows || $tail_per_row % 2} {error "each tail row needs an even finger count"}
if {$pair_fingers % 2} {error "pair fingers must be even"}

# HELPERS
# Only the pair row's end dummies are held off. The other rows strap theirs to the row's
# source, which is a pin, a supply or the decoupled centre node.
set dummy_hold 0
source ../../layout/draw.tcl


# The kit puts a second gate contact below each finger longer than 0.26 um, whose metal1
# alone is under the minimum area: the working fingers' pads are joined, the dummies' padded.
proc bottom_pads {name} {
    global row
    set y $row($name,bottom)
    set x0 $row($name,x0)
    set pitch $row($name,pitch)
    set nf [expr {round(($row($name,x1) - $x0) / $pitch)}]
    foreach i [list 0 [expr {$nf - 1}]] {
        set x [expr {$x0 + ($i + 0.5) * $pitch}]
        rect m1 [expr {$x - 0.2}] [expr {$y - 0.115}] [expr {$x + 0.2}] [expr {$y + 0.115}]
    }
    rect m1 [expr {$x0 + 1.5 * $pitch - 0.145}] [expr {$y - 0.115}] [expr {$x0 + ($nf - 1.5) * $pitch + 0.145}] [expr {$y + 0.115}]
}

proc via23 {x y} {
    via via2 $x $y
    via via3 $x $y
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# INPUT STAGE
cellname create dasla_input
load dasla_input

# TERMINATIONS AND CENTRE CAPACITOR
# The capacitor sits on the axis with a termination each side, cm heads up and pin heads
# down, so both halves see one centre node.
set cap_y [expr {$rail_h + 1.5 + $cap_side / 2.0 + 0.2}]
set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cap_side l $cap_side nx 1 ny 1]
getcell $cell child 0 0 parent 0um [um $cap_y]
set cap_top [expr {$cap_y + $cap_side / 2.0 + 0.2}]
set bus(cm) [expr {$cap_top + 1.8}]
foreach s {-1 1} {
    set x [expr {$s * $term_x}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_generic_po w $term_w l $term_l nx 1 guard 0]
    getcell $cell child 0 0 parent [um $x] [um $cap_y]
    set term_top [expr {$cap_y + $term_l / 2.0 + 1.1}]
    set term_bottom($s) [expr {$cap_y - $term_l / 2.0 - 1.1}]
    rect m1 [expr {$x - 1.0}] [expr {$term_top - 0.5}] [expr {$x + 1.0}] [expr {$bus(cm) + 0.25}]
    via via1 $x $bus(cm)
}

# capacitor top plate up to the cm bus, bottom plate down to the rail
rect m4 -0.5 [expr {$cap_y + $cap_side / 2.0 - 1.0}] 0.5 [expr {$bus(cm) + 0.3}]
via23 0 $bus(cm)
foreach x {-3.0 3.0} {
    stack $x [expr {$rail_h / 2}]
    column $x [expr {$rail_h / 2 - 0.2}] [expr {$cap_y - $cap_side / 2.0}]
}
set band2 [expr {$bus(cm) + 0.8}]

# TAIL
# Five rows of 22 fingers centred on the axis, under the pair.
set y $band2
set tails {}
set tail_taps {}
for {set r 0} {$r < $tail_rows} {incr r} {
    set centre [expr {$y + $row_gap + $tail_finger_w / 2.0 + 0.44}]
    mos_row tail$r sky130_fd_pr__nfet_01v8 $tail_l $tail_finger_w [fingers A $tail_per_row] \
        {A vbn} {A src} vss {vss src} 0 $centre
    lappend tails tail$r
    set y [expr {$centre + $tail_finger_w / 2.0 + 0.44 + $row_gap}]
    lappend tail_taps $y
    set y [expr {$y + $tap_h}]
}
set tail_edge [expr {$row(tail0,x1) + $edge_out}]
set tail_tap_w [expr {$row(tail0,x1) + 0.5}]

# tail gates joined at both row ends, the left line down to the vbn pin
foreach s {-1 1} {
    set ys [join_tail_gates $s vbn]
    set x [expr {$s * $tail_edge}]
}
set vbn_x [expr {-$cap_side / 2.0 - 2.3}]
set vbn_y $row(tail0,top)
rect m2 [expr {$vbn_x - 0.3}] [expr {$vbn_y - 0.18}] -$tail_edge [expr {$vbn_y + 0.18}]
via via2 $vbn_x $vbn_y
column $vbn_x 0 [expr {$vbn_y + 0.2}]

# PAIR
# ABBA common centroid with held-off end dummies and its own tap strip above.
set y [lindex $tail_taps end]
set y [expr {$y + $tap_h}]
set pair_metal {viasrc +40 viadrn -60}
set centre [expr {$y + $row_gap + $pair_finger_w / 2.0 + 0.44}]
set dummy_hold 1
mos_row pair sky130_fd_pr__nfet_01v8_lvt $pair_l $pair_finger_w [fingers ABBA [expr {$pair_fingers / 2}]] \
    {A gp B gn} {A outn B outp} src {src {outn outp}} 0 $centre $pair_metal
set dummy_hold 0
set y [expr {$centre + $pair_finger_w / 2.0 + 0.44 + $row_gap}]
set pair_tap $y
set y [expr {$y + $tap_h + $row_gap}]
foreach net {gp gn outn outp} {
    set bus($net) [expr {$y + $bus_h / 2}]
    set y [expr {$y + $bus_pitch}]
}
set bank_y [expr {$y + $row_gap}]

# pair sources down through every tail row's drains
set src_ys [list $row(pair,src)]
set vss_ys {}
foreach name $tails {
    lappend src_ys $row($name,src)
    lappend vss_ys $row($name,vss)
}
set pitch $row(pair,pitch)
foreach k {-8 0 8} {drop [expr {$k * $pitch}] $src_ys}

# ground columns: the inner pair to the tail rows, the outer pair up to the pair's tap
foreach s {-1 1} {
    foreach x [list [expr {$s * 5.0}] [expr {$s * 8.5}]] top [list [lindex $tail_taps end] $pair_tap] {
        set strips $tail_taps
        if {$top == $pair_tap} {lappend strips $pair_tap}
        foreach t $strips {stack $x [expr {$t + 0.085}]}
        stack $x [expr {$rail_h / 2}]
        drop $x $vss_ys
        column $x [expr {$rail_h / 2}] [expr {$top + 0.3}]
    }
}

# PAIR ROUTING, DRAWN FOR THE LEFT AND MIRRORED
# As in the driver: gp at the row ends, gn two pitches out, outp four pitches out and
# outn at the end source contact, its lane carried one pitch out.
abba_pair_routes gp gn $pair_fingers

# SWITCHES, DRAWN FOR THE LEFT AND MIRRORED
# Each side has its series switch row and, above it in the same well, its hold switch row,
# whose gp contact sits over a gp contact of the series row so one column joins both.
set switch_y [expr {$band2 + $row_gap + $switch_finger_w / 2.0 + 0.44}]
set switch_tap [expr {$switch_y + $switch_finger_w / 2.0 + 0.44 + $row_gap}]
set hold_y [expr {$switch_tap + $tap_h + $row_gap + $hold_finger_w / 2.0 + 0.44}]
set hold_tap [expr {$hold_y + $hold_finger_w / 2.0 + 0.44 + $row_gap}]
set line(cal_short) [expr {$switch_y + $switch_finger_w / 2.0 + 0.275}]
set line(cal_short_b) [expr {$hold_y + $hold_finger_w / 2.0 + 0.275}]

foreach s {-1 1} side {p n} {
    set xc [expr {$s * $switch_x}]
    mos_row switch$side sky130_fd_pr__pfet_01v8_lvt $switch_l $switch_finger_w [fingers A $switch_fingers] \
        {A cal_short} [list A g$side] in$side [list in$side g$side] $xc $switch_y
    set spitch $row(switch$side,pitch)
    bottom_pads switch$side
    mos_row hold$side sky130_fd_pr__pfet_01v8_lvt $switch_l $hold_finger_w [fingers A 2] \
        {A cal_short_b} [list A g$side] cm [list cm g$side] $xc $hold_y

    bottom_pads hold$side

    # well and its vdd ties
    set x1 [expr {$xc - $switch_fingers * $spitch / 2.0 - 0.9}]
    set x2 [expr {$xc + $switch_fingers * $spitch / 2.0 + 0.9}]
    rect nwell [expr {$x1 - 0.4}] [expr {$switch_y - $switch_finger_w / 2.0 - 0.5}] \
        [expr {$x2 + 0.4}] [expr {$hold_tap + $tap_h + 0.4}]
    foreach t [list $switch_tap $hold_tap] {
        ntap_strip $x1 $x2 $t
        rect m1 [expr {min($x1, $s * $supply_x) - 0.2}] $t [expr {max($x2, $s * $supply_x) + 0.2}] [expr {$t + $tap_h}]
        stack [expr {$s * $supply_x}] [expr {$t + 0.085}]
    }

    # gate column from both rows up to its bus
    drop $xc [list $row(switch$side,g$side) $row(hold$side,g$side) $bus(g$side)]
    lappend reach(g$side) $xc

    # centre node: hold lane carried outwards to a column down to the cm bus
    set cm_x [expr {$s * ($switch_x + 1.8)}]
    set h [expr {$row(hold$side,lane_h) / 2}]
    rect m2 [expr {min($cm_x, $xc) - 0.2}] [expr {$row(hold$side,cm) - $h}] \
        [expr {max($cm_x, $xc) + 0.2}] [expr {$row(hold$side,cm) + $h}]
    drop $cm_x [list $row(hold$side,cm) $bus(cm)]
    lappend reach(cm) $cm_x

    # pin column from the bottom edge through the termination's pin head to the switch
    set pin_x [expr {$s * ($switch_x - $switch_fingers * $spitch / 2.0)}]
    set head_x [expr {$s * ($term_x + $term_w / 2.0 - 0.5)}]
    set head_y $term_bottom($s)
    via via1 $head_x $head_y
    rect m2 [expr {min($pin_x, $head_x) - 0.2}] [expr {$head_y - 0.2}] [expr {max($pin_x, $head_x) + 0.2}] [expr {$head_y + 0.2}]
    via via2 $pin_x $head_y
    via via2 $pin_x $row(switch$side,in$side)
    column $pin_x 0 [expr {$row(switch$side,in$side) + 0.2}]
    set pin_column($side) $pin_x

    # gates inward to the control lines in metal4
    foreach name [list switch$side hold$side] net {cal_short cal_short_b} {
        lassign [end_join $name $net [expr {-$s}]] xe y1 y2
        via23 $xe $line($net)
        lappend reach($net) $xe
    }
}

# INVERTER
# cal_short_b for the hold switches, left of the tail, with its own supply columns.
set y [expr {$band2 + $row_gap + 0.5 + 0.44}]
mos_row inverter_n sky130_fd_pr__nfet_01v8 $inverter_l 1 [fingers A 1] \
    {A cal_short} {A cal_short_b} vss {vss cal_short_b} $inverter_x $y
set nfet_tap [expr {$y + 0.5 + 0.44 + $row_gap}]
set y [expr {$nfet_tap + $tap_h + $row_gap + 1.0 + 0.44}]
mos_row inverter_p sky130_fd_pr__pfet_01v8 $inverter_l 2 [fingers A 1] \
    {A cal_short} {A cal_short_b} vdd {vdd cal_short_b} $inverter_x $y
set pfet_tap [expr {$y + 1.0 + 0.44 + $row_gap}]
tap_strip [expr {$inverter_x - 1.2}] [expr {$inverter_x + 1.2}] $nfet_tap
ntap_strip [expr {$inverter_x - 1.2}] [expr {$inverter_x + 1.2}] $pfet_tap
rect nwell [expr {$inverter_x - 1.7}] [expr {$y - 1.5}] [expr {$inverter_x + 1.7}] [expr {$pfet_tap + $tap_h + 0.4}]

set x [expr {$inverter_x - $row(inverter_n,pitch) / 2}]
stack $x [expr {$nfet_tap + 0.085}]
stack $x [expr {$rail_h / 2}]
via via2 $x $row(inverter_n,vss)
column $x [expr {$rail_h / 2}] [expr {$nfet_tap + 0.3}]
set inverter_vdd_x $x
stack $x [expr {$pfet_tap + 0.085}]
via via2 $x $row(inverter_p,vdd)

set out_x [expr {$inverter_x + 1.0}]
foreach name {inverter_n inverter_p} {
    set h [expr {$row($name,lane_h) / 2}]
    rect m2 [expr {$inverter_x}] [expr {$row($name,cal_short_b) - $h}] [expr {$out_x + 0.2}] [expr {$row($name,cal_short_b) + $h}]
}
drop $out_x [list $row(inverter_n,cal_short_b) $row(inverter_p,cal_short_b) $line(cal_short_b)]
via via3 $out_x $line(cal_short_b)
lappend reach(cal_short_b) $out_x

set gates {}
foreach name {inverter_n inverter_p} {
    lassign [end_join $name cal_short -1] xe y1 y2
    lappend gates $y1 $y2
}
rect m2 [expr {$xe - 0.18}] [expr {[tcl::mathfunc::min {*}$gates] - 0.18}] [expr {$xe + 0.18}] [expr {[tcl::mathfunc::max {*}$gates] + 0.18}]
set y [tcl::mathfunc::max {*}$gates]
via via2 $xe $y
column $xe [expr {$y - 0.2}] [expr {$line(cal_short) + 0.2}]
via via3 $xe $line(cal_short)
lappend reach(cal_short) $xe [expr {-$half_w + 0.3}]

foreach net {cal_short cal_short_b} {
    set x1 [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.2}]
    rect m4 $x1 [expr {$line($net) - 0.2}] $x2 [expr {$line($net) + 0.2}]
}

# LOAD BANK
# Eight equal res_high_po segments, four a side, in the order NPPNNPPN with a dummy at each
# end, so that both loads share the bank's centre.
set kinds {dummy outn outp outp outn outn outp outp outn dummy}
lassign [resistor_bank sky130_fd_pr__res_high_po_5p73 [llength $kinds] $load_l] top columns
foreach kind $kinds x $columns {lappend res_x($kind) $x}
set vdd_y [expr {$top + 1.0}]
set hw [expr {$res_w / 2.0 - 0.2}]
foreach net {outp outn} {
    foreach x $res_x($net) {
        rect m1 [expr {$x - 0.14}] [expr {$bus($net) - 0.2}] [expr {$x + 0.14}] [expr {$bank_y + 1.3}]
        via via1 $x $bus($net)
        lappend reach($net) $x
        rect m1 [expr {$x - $hw}] [expr {$top - 1.0}] [expr {$x + $hw}] $vdd_y
    }
}
foreach x $res_x(dummy) {
    rect m1 [expr {$x - $hw}] [expr {$bank_y + 0.1}] [expr {$x + $hw}] $vdd_y
}

# SUPPLIES, BUSES, TAPS AND RAILS
foreach x [list -$supply_x $supply_x $inverter_vdd_x] {
    stack $x [expr {$vdd_y + $rail_h / 2}]
}
foreach s {-1 1} {column [expr {$s * $supply_x}] $switch_tap [expr {$vdd_y + $rail_h / 2 + 0.2}]}
column $inverter_vdd_x $row(inverter_p,vdd) [expr {$vdd_y + $rail_h / 2 + 0.2}]

# The gate buses span both switch columns and the output buses reach the right edge, so
# the two halves carry equal lengths.
foreach net {outp outn} {lappend reach($net) [expr {$half_w - 0.3}]}
foreach net {gp gn cm} {
    set far [expr {[tcl::mathfunc::max {*}[lmap x $reach($net) {expr {abs($x)}}]] + 0.3}]
    rect m2 -$far [expr {$bus($net) - $bus_h / 2}] $far [expr {$bus($net) + $bus_h / 2}]
}
foreach net {outp outn} {
    set x1 [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.3}]
    rect m2 $x1 [expr {$bus($net) - $bus_h / 2}] $half_w [expr {$bus($net) + $bus_h / 2}]
}
foreach t $tail_taps {tap_strip -$tail_tap_w $tail_tap_w $t}
set tap_w [expr {$half_w - 0.5}]
tap_strip -$tap_w $tap_w $pair_tap
set cell_h [supply_rails $tap_w]

# PORTS
foreach net {inp inn} side {p n} {
    set x $pin_column($side)
    pin $net m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.6
}
pin vbn m3 [expr {$vbn_x - 0.2}] 0 [expr {$vbn_x + 0.2}] 0.6
pin cal_short m4 -$half_w [expr {$line(cal_short) - 0.2}] [expr {-$half_w + 0.6}] [expr {$line(cal_short) + 0.2}]
pin outp m2 [expr {$half_w - 0.5}] [expr {$bus(outp) - 0.25}] $half_w [expr {$bus(outp) + 0.25}]
pin outn m2 [expr {$half_w - 0.5}] [expr {$bus(outn) - 0.25}] $half_w [expr {$bus(outn) + 0.25}]

# OUTPUT
writeall force
gds write dasla_input.gds
puts "dasla_input [format %.2f [expr {2 * $half_w}]] x [format %.2f $cell_h] um"
quit -noprompt
