# SIZES
# Every sink of the dasla_dac schematic is one unit of 1.7/4.2 um. The array draws a
# unit as two fingers of half that width around one drain contact, so that any count
# of units fits a row and each unit's drain is its own.
set unit_l        4.2
set unit_finger_w 0.85
set cascode_l     0.5     ;# nfet_03v3_nvt, as the cascodes and the outp switches
set switch_w      0.42    ;# every finger of the cascodes and switches
set minus_l       0.15
set rep_pair_w    0.94    ;# four fingers a side make the replica's 3.75 um
set rep_tail_w    1.965   ;# seven fingers make 13.75 um
set amp_w         4
set load_w        7.5
set mirror_w      1
set cap_side      40

# Unit map of the sink array, one letter a unit: bits 0 to 5, F the fixed unit, H the
# half-LSB unit, R the replica's reference units and X a dummy. Every row is a
# palindrome and row r equals row 8 - r, except the centre pair of R and X, so each
# bit has its centroid on the array's centre, where bit 0 sits.
set sink_map {
    555555555
    4554R4554
    45R454R54
    3R23R32R3
    XR1F0H1RX
    3R23X32R3
    45R454R54
    4554R4554
    555555555
}
set sink_nets {5 sink5 4 sink4 3 sink3 2 sink2 1 sink1 0 sink0 F fixed_sink H shift_sink R rep_out X vss}

# SPACING
set lane_gap   0.2
set row_gap    0.7
set tap_h      0.17
set bus_h      0.5
set bus_pitch  1.0
set rail_h     2.0
set edge_out   0.9
set channel_pitch 0.6     ;# drain lanes under a sink row
set channel_room 3.6      ;# row centre above the tap strip under it, room for five drain lanes
set column_pitch 1.0      ;# edge columns of the array

set counts {}
foreach line $sink_map {
    foreach letter [split $line ""] {dict incr counts $letter}
}
foreach {letter want} {5 32 4 16 3 8 2 4 1 2 0 1 F 1 H 1 R 13 X 3} {
    if {[dict get $counts $letter] != $want} {error "sink map holds [dict get $counts $letter] of $letter, not $want"}
}

# HELPERS
# Dummies at the ends of a row are strapped to its source.
set dummy_hold 0
source ../../layout/draw.tcl

# Offsets of a generated device's diffusion and gate pad centres from its origin. With
# pads on one side only, the kit centres the whole cell, not the diffusion.
proc offsets {cell} {
    load $cell
    box values -60um -60um 60um 60um
    select area ndiff,pdiff,mvndiff
    set diff [select bbox]
    box values -60um -60um 60um 60um
    select area polycont
    set pad [select bbox]
    select clear
    load dasla_dac
    set dy [magic::i2u [expr {([lindex $diff 1] + [lindex $diff 3]) / 2.0}]]
    set py [magic::i2u [expr {([lindex $pad 1] + [lindex $pad 3]) / 2.0}]]
    return [list $dy $py]
}

# A row of fingers with its gate pads at the bottom and no end dummies. Even contacts
# rise in metal1 to top_y (a tap strip or a lane, with a via when lane is set), odd
# contacts take the drains of their letter on metal2 lanes through the diffusion. With
# split set each finger is a device of its own, for gate lengths whose pads the kit
# would alternate.
proc strip {name device l w owners gates drains top top_y lanes xc y {split 0} {top_lane 0}} {
    global row
    set nf [string length $owners]
    if {$split} {
        set pitch 1.4
        set half [expr {(max($l, 0.19) + 0.29) / 2.0}]
        set x0 [expr {$xc - $nf * $pitch / 2.0}]
        set cell [magic::gencell_makecell sky130::$device w $w l $l nf 1 guard 0 topc 0 botc 1]
        lassign [offsets $cell] dy py
        set contacts {}
        set pads {}
        for {set i 0} {$i < $nf} {incr i} {
            set xf [expr {$x0 + ($i + 0.5) * $pitch}]
            getcell $cell child 0 0 parent [um $xf] [um [expr {$y - $dy}]]
            lappend contacts $top [expr {$xf - $half}] [dict get $drains [string index $owners $i]] [expr {$xf + $half}]
            lappend pads [dict get $gates [string index $owners $i]] $xf
        }
        set row($name,x0) $x0
        set row($name,x1) [expr {$x0 + $nf * $pitch}]
    } else {
        set pitch [expr {max($l, 0.19) + 0.29}]
        set x0 [expr {$xc - $nf * $pitch / 2.0}]
        set cell [magic::gencell_makecell sky130::$device w $w l $l nf $nf guard 0 topc 0 botc 1]
        lassign [offsets $cell] dy py
        getcell $cell child 0 0 parent [um $xc] [um [expr {$y - $dy}]]
        set contacts {}
        for {set k 0} {$k <= $nf} {incr k} {
            set net $top
            if {$k % 2} {set net [dict get $drains [string index $owners [expr {$k - 1}]]]}
            lappend contacts $net [expr {$x0 + $k * $pitch}]
        }
        set pads {}
        for {set i 0} {$i < $nf} {incr i} {
            lappend pads [dict get $gates [string index $owners $i]] [expr {$x0 + ($i + 0.5) * $pitch}]
        }
        set row($name,x0) $x0
        set row($name,x1) [expr {$x0 + $nf * $pitch}]
    }
    set row($name,pitch) $pitch
    set row($name,top) $top_y
    set row($name,bottom) [expr {$y + $py - $dy}]

    # sources up to the strip or lane above
    set xs {}
    foreach {net x} $contacts {
        if {$net ne $top} continue
        rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$top_y + ($top_lane ? 0 : 0.085)}]
        if {$top_lane} {via via1 $x $top_y}
        lappend xs $x
    }
    if {$top_lane} {
        rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$top_y - 0.18}] [expr {[lindex $xs end] + 0.2}] [expr {$top_y + 0.18}]
        set row($name,$top,x) [list [lindex $xs 0] [lindex $xs end]]
    }

    # drain lanes
    set count [llength $lanes]
    foreach net $lanes index [lsearch -all $lanes *] {
        set ly [expr {$y + ($index - ($count - 1) / 2.0) * $w / $count}]
        set row($name,$net) $ly
        set xs {}
        foreach {cnet x} $contacts {
            if {$cnet ne $net} continue
            via via1 $x $ly
            lappend xs $x
        }
        set row($name,$net,x) [list [lindex $xs 0] [lindex $xs end]]
        rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$ly - 0.18}] [expr {[lindex $xs end] + 0.2}] [expr {$ly + 0.18}]
    }

    # gate pads joined in metal1 runs of one net
    set py $row($name,bottom)
    foreach run [runs $pads] {
        lassign $run net x1 x2
        rect m1 [expr {$x1 - 0.145}] [expr {$py - 0.115}] [expr {$x2 + 0.145}] [expr {$py + 0.115}]
        lappend row($name,$net,bottom) $x1 $x2
    }
}


# Metal3 columns are kept in a list and checked against each other, so that a
# misplaced column stops the script rather than shorting two nets.
set columns {}
proc link {net x ys} {
    global columns bus reach
    set all {}
    foreach y $ys {
        if {[info exists bus($y)]} {
            lappend reach($y) $x
            set y $bus($y)
        }
        lappend all $y
    }
    set y1 [expr {[tcl::mathfunc::min {*}$all] - 0.2}]
    set y2 [expr {[tcl::mathfunc::max {*}$all] + 0.2}]
    foreach item $columns {
        lassign $item other ox oy1 oy2
        if {$other ne $net && abs($ox - $x) < 0.7 && $oy1 < $y2 + 0.3 && $y1 < $oy2 + 0.3} {
            error "column $net at $x meets column $other at $ox"
        }
    }
    lappend columns [list $net $x $y1 $y2]
    drop $x $all
}

# DAC
cellname create dasla_dac
load dasla_dac

# SINK ARRAY
# A dummy row below and above the map. Each row's drains drop in metal1 to their own
# lanes in the channel under the row, and the lanes run out to one metal3 column a net
# at the array's edges.
set rows [concat XXXXXXXXX $sink_map XXXXXXXXX]
set left_nets {sink5 sink4 rep_out}
set right_nets {sink3 sink2 sink1 sink0 fixed_sink shift_sink}
set gates {}
set drains {}
foreach {letter net} $sink_nets {
    dict set gates $letter [expr {$letter eq "X" ? "vss" : "vbt"}]
    dict set drains $letter $net
}
set unit_pitch [expr {$unit_l + 0.29}]
set array_x1 [expr {(2 * 9 + 2) * $unit_pitch / 2.0}]
set vbt_x [expr {-$array_x1 - $edge_out}]
foreach net $left_nets index [lsearch -all $left_nets *] {
    set edge_x($net) [expr {$vbt_x - ($index + 1) * $column_pitch}]
}
foreach net $right_nets index [lsearch -all $right_nets *] {
    set edge_x($net) [expr {$array_x1 + $edge_out + $index * $column_pitch}]
}
set vss_x [expr {$vbt_x - ([llength $left_nets] + 1.2) * $column_pitch}]
set vss_right [expr {$array_x1 + $edge_out + ([llength $right_nets] + 0.2) * $column_pitch}]

set taps {}
set y [expr {$rail_h + $row_gap}]
set sink_rows {}
set vss_lanes {}
foreach pattern $rows r [lsearch -all $rows *] {
    set centre [expr {$y + $channel_room}]
    mos_row sink$r sky130_fd_pr__nfet_01v8 $unit_l $unit_finger_w [fingers $pattern 2] \
        $gates $drains vss {vss} 0 $centre {botc 0}
    lappend sink_rows sink$r

    # The kit draws the outer contacts wider than the dummy gate ties, so the two are
    # filled out to one rectangle.
    foreach xk [list $row(sink$r,x0) $row(sink$r,x1)] {
        rect m1 [expr {$xk - 0.165}] [expr {$centre - $unit_finger_w / 2.0}] [expr {$xk + 0.165}] [expr {$row(sink$r,top) + 0.115}]
    }

    # drain lanes in the channel under the row
    set nets {}
    foreach letter [split $pattern ""] {
        set net [dict get $drains $letter]
        if {$net ne "vss" && $net ni $nets} {lappend nets $net}
    }
    set x0 $row(sink$r,x0)
    foreach net $nets index [lsearch -all $nets *] {
        set ly [expr {$centre - $unit_finger_w / 2.0 - 0.45 - $index * $channel_pitch}]
        set xs {}
        foreach letter [split $pattern ""] u [lsearch -all [split $pattern ""] *] {
            if {[dict get $drains $letter] ne $net} continue
            set x [expr {$x0 + (2 * $u + 2) * $unit_pitch}]
            rect m1 [expr {$x - 0.115}] $ly [expr {$x + 0.115}] $centre
            via via1 $x $ly
            lappend xs $x
        }
        set xe $edge_x($net)
        rect m2 [expr {min($xe, [lindex $xs 0]) - 0.2}] [expr {$ly - 0.18}] \
            [expr {max($xe, [lindex $xs end]) + 0.2}] [expr {$ly + 0.18}]
        lappend channel($net) $ly
    }

    # source lane out to both ground columns
    set ly $row(sink$r,vss)
    set h [expr {$row(sink$r,lane_h) / 2}]
    rect m2 [expr {$vss_x - 0.2}] [expr {$ly - $h}] [expr {$vss_right + 0.2}] [expr {$ly + $h}]
    lappend vss_lanes $ly

    # Dummy units have their gates on the tap strip above, so that LVS drops them as
    # shorted devices.
    set y [expr {$centre + $unit_finger_w / 2.0 + 0.44 + $row_gap}]
    foreach letter [split $pattern ""] u [lsearch -all [split $pattern ""] *] {
        if {$letter ne "X"} continue
        set x [expr {$x0 + (2 * $u + 2) * $unit_pitch}]
        rect m1 [expr {$x - 0.115}] $row(sink$r,top) [expr {$x + 0.115}] [expr {$y + 0.085}]
    }
    lappend taps $y
    set y [expr {$y + $tap_h}]
}
set array_top $y

# gate lines joined at the left end of every row
set vbt_ys {}
foreach name $sink_rows {
    if {![info exists row($name,vbt,top)]} continue
    lassign [end_join $name vbt -1] xe y1 y2
    lappend vbt_ys $y1
    set ends $row($name,vbt,top)
    set py $row($name,top)
    foreach {a b} [lrange $ends 1 end-1] {
        via via1 [expr {$a + 0.035}] $py
        via via1 [expr {$b - 0.035}] $py
        rect m2 [expr {$a - 0.1}] [expr {$py - 0.18}] [expr {$b + 0.1}] [expr {$py + 0.18}]
    }
}

# BUS BANK
set bank_y [expr {$array_top + 1.5}]
set y $bank_y
foreach net {sink5 sink4 rep_out vbt sink3 sink2 sink1 sink0 fixed_sink shift_sink vbn rep_ref rep_src amp_src amp_mirror} {
    set bus($net) [expr {$y + $bus_h / 2}]
    set y [expr {$y + $bus_pitch}]
}
set bank_top $y

# array columns up to the bank
foreach net [concat $left_nets $right_nets] {link $net $edge_x($net) [concat $channel($net) $net]}
link vbt $vbt_x [concat $vbt_ys vbt]

# CASCODES
# One row of the thick-oxide cascodes above the bank, each on the axis of its bit, and
# the half-LSB switch at the right end. Their sinks come up from the bank and their
# drains rise to the switches.
set cascode_y [expr {$bank_top + 2.0}]
set cascode_gap 1.6
set cascode_pitch [expr {$cascode_l + 0.29}]
set devices {5 4 3 2 1 0 fixed shift}
set x -30.0
foreach device $devices {
    set nf [expr {$device in {fixed shift} ? 1 : 1 << $device}]
    set width [expr {max($nf * $cascode_pitch + 0.3, 2.4)}]
    set axis($device) [expr {$x + $width / 2.0}]
    set x [expr {$x + $width + $cascode_gap}]
}
set cascode_top [expr {$cascode_y + $switch_w / 2.0 + 0.55}]
foreach device $devices {
    set nf [expr {$device in {fixed shift} ? 1 : 1 << $device}]
    switch $device {
        fixed {set sink fixed_sink ; set drain fixed}
        shift {set sink shift ; set drain outn}
        default {set sink sink$device ; set drain bit$device}
    }
    strip cascode_$device sky130_fd_pr__nfet_03v3_nvt $cascode_l $switch_w [string repeat C $nf] \
        {C vbn} [list C $sink] $drain $cascode_top [list $sink] $axis($device) $cascode_y 0 1
}
set row_y(cascode) $cascode_y

# vbn line under the pads, down to the bank
set py $row(cascode_5,bottom)
set x [expr {$row(cascode_5,x0) - 0.8}]
rect m1 [expr {$x - 0.2}] [expr {$py - 0.115}] [expr {$row(cascode_shift,x1) - 0.1}] [expr {$py + 0.115}]
stack $x $py
link vbn $x [list $py vbn]

# sinks down to the bank
foreach device {5 4 3 2 1 0} {
    lassign $row(cascode_$device,sink$device,x) x1 x2
    link sink$device $x1 [list $row(cascode_$device,sink$device) sink$device]
}
lassign $row(cascode_fixed,fixed_sink,x) x1 x2
link fixed_sink $x1 [list $row(cascode_fixed,fixed_sink) fixed_sink]

# The half-LSB switch is a thin-oxide device, so it stands apart from the thick row.
set shift_x [expr {$row(cascode_shift,x1) + 3.0}]
strip shift sky130_fd_pr__nfet_01v8_lvt $minus_l $switch_w S {S cal_short} {S shift} shift_sink \
    $cascode_top {shift} $shift_x $cascode_y 0 1
rect m2 [expr {$axis(shift) - 0.2}] [expr {$cascode_y - 0.18}] [expr {$shift_x + 0.2}] [expr {$cascode_y + 0.18}]
set x [expr {$shift_x + 1.2}]
rect m2 [expr {$shift_x - 0.4}] [expr {$cascode_top - 0.18}] [expr {$x + 0.2}] [expr {$cascode_top + 0.18}]
link shift_sink $x [list $cascode_top shift_sink]
set py $row(shift,bottom)
rect m1 [expr {$shift_x - 0.18}] [expr {$py - 0.53}] [expr {$shift_x + 0.18}] $py
stack $shift_x [expr {$py - 0.4}]
set cal_short_y [expr {$py - 1.2}]
link cal_short $shift_x [list [expr {$py - 0.4}] $cal_short_y]

# SWITCHES
# The outp switches (thick oxide, as the cascodes) stand above their cascodes and the
# outn switches (PMOS in a well on outn) above them, each pair on its bit's axis. Both
# rows take their bit from one metal3 column on the axis and their code from a column
# just right of it, so the two sides are wired alike.
set plus_y [expr {$cascode_top + 1.6}]
set plus_top [expr {$plus_y + $switch_w / 2.0 + 0.55}]
set plus_fingers {5 8 4 4 3 2 2 1 1 1 0 1}
foreach {bit nf} $plus_fingers {
    strip plus_$bit sky130_fd_pr__nfet_03v3_nvt $cascode_l $switch_w [string repeat P $nf] \
        [list P code$bit] [list P bit$bit] outp $plus_top [list bit$bit] $axis($bit) $plus_y 0 1
}
set outp_x1 [expr {$row(plus_5,x0) - 0.3}]
set outp_x2 [expr {$row(plus_0,x1) + 0.3}]
rect m2 $outp_x1 [expr {$plus_top - 0.18}] $outp_x2 [expr {$plus_top + 0.18}]

set well_tap [expr {$plus_top + 0.6}]
set minus_y [expr {$well_tap + $tap_h + 1.2}]
set minus_top [expr {$minus_y + $switch_w / 2.0 + 0.6}]
set minus_fingers {5 16 4 8 3 4 2 2 1 1 0 1}
foreach {bit nf} $minus_fingers {
    strip minus_$bit sky130_fd_pr__pfet_01v8 $minus_l $switch_w [string repeat M $nf] \
        [list M code$bit] [list M bit$bit] outn $minus_top [list bit$bit] $axis($bit) $minus_y 1
}
strip minus_fixed sky130_fd_pr__pfet_01v8 $minus_l $switch_w M {M vss} {M fixed} outn $minus_top \
    {fixed} $axis(fixed) $minus_y 1

# bits and the fixed unit on their axes, codes beside them
foreach bit {5 4 3 2 1 0} {
    set x $axis($bit)
    foreach name [list cascode_$bit plus_$bit minus_$bit] net [list bit$bit bit$bit bit$bit] \
        y [list $cascode_top $plus_y $minus_y] {
        lassign $row($name,$net,x) x1 x2
        rect m2 [expr {min($x, $x1) - 0.2}] [expr {$y - 0.18}] [expr {max($x, $x2) + 0.2}] [expr {$y + 0.18}]
    }
    link bit$bit $x [list $cascode_top $plus_y $minus_y]

    set xc [expr {$x + 0.8}]
    foreach name [list plus_$bit minus_$bit] {
        set py $row($name,bottom)
        lassign [lrange $row($name,code$bit,bottom) 0 1] x1 x2
        rect m1 [expr {min($xc, $x1) - 0.145}] [expr {$py - 0.115}] [expr {max($xc, $x2) + 0.145}] [expr {$py + 0.115}]
        rect m1 [expr {$xc - 0.18}] [expr {$py - 0.48}] [expr {$xc + 0.18}] $py
        stack $xc [expr {$py - 0.35}]
    }
    link code$bit $xc [list [expr {$row(plus_$bit,bottom) - 0.35}] [expr {$row(minus_$bit,bottom) - 0.35}]]
    set code_y($bit) [expr {($row(plus_$bit,bottom) + $row(minus_$bit,bottom)) / 2}]
}
set x $axis(fixed)
foreach name {cascode_fixed minus_fixed} y [list $cascode_top $minus_y] {
    lassign $row($name,fixed,x) x1 x2
    rect m2 [expr {min($x, $x1) - 0.2}] [expr {$y - 0.18}] [expr {max($x, $x2) + 0.2}] [expr {$y + 0.18}]
}
link fixed $x [list $cascode_top $minus_y]

# The fixed unit's switch is always on: its gate goes down to the tap strip.
set py $row(minus_fixed,bottom)
rect m1 [expr {$axis(fixed) - 0.115}] [expr {$well_tap + 0.085}] [expr {$axis(fixed) + 0.115}] $py

# the half-LSB cascode's drain up to the well tap on outn
lassign $row(cascode_shift,outn,x) x1 x2
set ntap_y $minus_top
link outn $x1 [list $cascode_top [expr {$ntap_y + 0.085}]]
via via1 $x1 [expr {$ntap_y + 0.085}]

# well on outn over the outn switches
set well_x1 [expr {$row(minus_5,x0) - 0.6}]
set well_x2 [expr {max($row(minus_fixed,x1), $axis(shift)) + 0.6}]
rect nwell $well_x1 [expr {$minus_y - $switch_w / 2.0 - 0.5}] $well_x2 [expr {$ntap_y + $tap_h + 0.4}]
ntap_strip [expr {$well_x1 + 0.4}] [expr {$well_x2 - 0.4}] $ntap_y
set switch_top [expr {$ntap_y + $tap_h + 0.4}]

# ground taps of the switch area
set switch_taps [list [expr {$cascode_y - 1.6}] $well_tap]
set switch_x2 [expr {$shift_x + 2.0}]
foreach y $switch_taps {tap_strip [expr {$vss_x - 0.3}] $switch_x2 $y}

# REPLICA AND LOOP AMPLIFIER, NMOS
# One band right of the array under the bank, with the bias capacitor below it.
set band_x [expr {$vss_right + 4.0}]
set band_y [expr {$bank_y - 4.6}]
set band_tap [expr {$band_y + $amp_w / 2.0 + 0.44 + $row_gap}]
set band_low [expr {$band_y - $amp_w / 2.0 - 1.3}]

set x [expr {$band_x + 3.0}]
strip rep_tail sky130_fd_pr__nfet_01v8 0.5 $rep_tail_w TTTTTTT {T vbn} {T rep_src} vss $band_tap {rep_src} $x $band_y
set p $row(rep_tail,pitch)
link rep_src [expr {$row(rep_tail,x0) + 3 * $p}] [list $row(rep_tail,rep_src) rep_src]
set xg [expr {$row(rep_tail,x0) + 5.5 * $p}]
stack $xg $row(rep_tail,bottom)
link vbn $xg [list $row(rep_tail,bottom) vbn]

set x [expr {$band_x + 8.0}]
strip amp_tail sky130_fd_pr__nfet_01v8 0.5 $switch_w T {T vbn} {T amp_src} vss $band_tap {amp_src} $x $band_y
lassign $row(amp_tail,amp_src,x) xs
link amp_src $xs [list $row(amp_tail,amp_src) amp_src]
set py $row(amp_tail,bottom)
rect m1 [expr {$x - 1.05}] [expr {$py - 0.115}] [expr {$x + 0.145}] [expr {$py + 0.115}]
stack [expr {$x - 0.9}] $py
link vbn [expr {$x - 0.9}] [list $py vbn]

# The replica pair is ABBA with the taps' gates alternating top and bottom, as the
# input pair it copies.
set xc [expr {$band_x + 15.0}]
mos_row rep_pair sky130_fd_pr__nfet_01v8_lvt 0.15 $rep_pair_w [fingers ABBA 2] \
    {A tap_hi B tap_lo} {A rep_ref B rep_out} rep_src {rep_src {rep_ref rep_out}} $xc $band_y
set p $row(rep_pair,pitch)
set ly $row(rep_pair,rep_ref)
foreach s {-1 1} {
    set xr [expr {$xc + $s * 3 * $p}]
    rect m2 [expr {min($xr, $xc + $s * 2.95)}] [expr {$ly - 0.13}] [expr {max($xr, $xc + $s * 2.95)}] [expr {$ly + 0.13}]
    link rep_ref [expr {$xc + $s * 2.75}] [list $ly rep_ref]
}
link rep_out [expr {$xc - $p}] [list $row(rep_pair,rep_out) rep_out]
link rep_src [expr {$xc + 1.0}] [list $row(rep_pair,rep_src) rep_src]
set xt [expr {$xc + 0.5 * $p}]
stack $xt $row(rep_pair,top)
stack $xt $row(rep_pair,bottom)
link tap_lo $xt [list $row(rep_pair,bottom) $row(rep_pair,top)]
set tap_hi_y [expr {$row(rep_pair,top) + 0.6}]
lassign [strap_row_ends rep_pair tap_hi $tap_hi_y] tap_hi_x(-1) tap_hi_x(1)

# loop amplifier pair, ABBA, gates on top
set xc [expr {$band_x + 33.0}]
mos_row amp_pair sky130_fd_pr__nfet_01v8_lvt 1 $amp_w [fingers ABBA 4] \
    {A rep_out B rep_ref} {A amp_mirror B vbt} amp_src {amp_src {amp_mirror vbt}} $xc $band_y
set p $row(amp_pair,pitch)
foreach s {-1 1} {
    link amp_mirror [expr {$xc + $s * 6 * $p}] [list $row(amp_pair,amp_mirror) amp_mirror]
}
link vbt [expr {$xc - $p}] [list $row(amp_pair,vbt) vbt]
link amp_src [expr {$xc + 2 * $p}] [list $row(amp_pair,amp_src) amp_src]
set xg [expr {$xc + 0.5 * $p}]
stack $xg $row(amp_pair,top)
link rep_ref $xg [list $row(amp_pair,top) rep_ref]
set join_y [expr {$row(amp_pair,top) + 0.6}]
lassign [strap_row_ends amp_pair rep_out $join_y] join_x(-1) join_x(1)
link rep_out $join_x(1) [list $join_y rep_out]
set band_x2 [expr {$join_x(1) + 1.0}]

# band taps and their ground column down to the rail
set band_vss [expr {$band_x - 1.5}]
foreach y [list $band_tap $band_low] {tap_strip [expr {$band_vss - 0.3}] $band_x2 $y}

# BIAS CAPACITOR
# Bottom plate to the band's ground column, top plate up in metal4 to vbt.
set cap_x [expr {$band_x + $cap_side / 2.0 + 1.0}]
set cap_y [expr {$rail_h + $cap_side / 2.0 + 2.0}]
set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cap_side l $cap_side nx 1 ny 1]
getcell $cell child 0 0 parent [um $cap_x] [um $cap_y]
rect m3 [expr {$band_vss - 0.2}] [expr {$cap_y - 0.5}] $cap_x [expr {$cap_y + 0.5}]
set px [expr {$cap_x + 3.0}]
rect m4 [expr {$px - 0.5}] [expr {$cap_y + 1.0}] [expr {$px + 0.5}] [expr {$bus(vbt) + 0.3}]
link vbt $px [list vbt]
via via3 $px $bus(vbt)
rect m3 [expr {$px - 0.3}] [expr {$bus(vbt) - 0.3}] [expr {$px + 0.3}] [expr {$bus(vbt) + 0.3}]

# LOADS AND MIRROR, PMOS
set pmos_y [expr {$bank_top + 4.6}]
set vdd_tap [expr {$pmos_y + $load_w / 2.0 + 0.6}]
set xc [expr {$band_x + 11.0}]
strip loads sky130_fd_pr__pfet_01v8_lvt 1 $load_w AABBBBAA {A rep_ref B rep_ref} {A rep_ref B rep_out} \
    vdd $vdd_tap {rep_out rep_ref} $xc $pmos_y
set p $row(loads,pitch)
set x0 $row(loads,x0)
set x [expr {$x0 + 7 * $p}]
stack $x $row(loads,bottom)
link rep_ref $x [list $row(loads,rep_ref) $row(loads,bottom) rep_ref]
link rep_out [expr {$x0 + 3 * $p}] [list $row(loads,rep_out) rep_out]

set xc [expr {$row(loads,x1) + 8.5}]
strip mirror sky130_fd_pr__pfet_01v8_lvt 2 $mirror_w AABB {A amp_mirror B amp_mirror} {A amp_mirror B vbt} \
    vdd $vdd_tap {amp_mirror vbt} $xc $pmos_y
set p $row(mirror,pitch)
set x0 $row(mirror,x0)
set x [expr {$x0 + $p}]
stack $x $row(mirror,bottom)
link amp_mirror $x [list $row(mirror,amp_mirror) $row(mirror,bottom) amp_mirror]
link vbt [expr {$x0 + 3 * $p}] [list $row(mirror,vbt) vbt]

set pwell_x1 [expr {$row(loads,x0) - 1.0}]
set pwell_x2 [expr {$row(mirror,x1) + 1.0}]
rect nwell $pwell_x1 [expr {$pmos_y - $load_w / 2.0 - 0.5}] $pwell_x2 [expr {$vdd_tap + $tap_h + 0.4}]
ntap_strip [expr {$pwell_x1 + 0.4}] [expr {$pwell_x2 - 0.4}] $vdd_tap

# BUSES, GROUND AND RAIL
foreach net [array names bus] {
    if {![info exists reach($net)]} {error "bus $net has no connection"}
    set x1 [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.3}]
    rect m2 $x1 [expr {$bus($net) - $bus_h / 2}] $x2 [expr {$bus($net) + $bus_h / 2}]
}

set cell_x1 [expr {$vss_x - 1.5}]
set cell_x2 [expr {max($band_x2, $pwell_x2, $cap_x + $cap_side / 2.0 + 1.5) + 1.0}]
foreach y $taps {tap_strip [expr {$vss_x - 0.3}] [expr {$vss_right + 0.3}] $y}
box values [um [expr {$cell_x1 + 0.5}]] 0.3um [um [expr {$cell_x2 - 0.5}]] [um [expr {$rail_h - 0.3}]]
sky130::subconn_draw
sky130::mcon_draw
rect m1 $cell_x1 0 $cell_x2 $rail_h

# Ground columns: the left one runs up to the switch area's taps, the right one ties
# the array only, and the band's own one its taps and the capacitor's bottom plate.
foreach x [list $vss_x $vss_right] top [list [lindex $switch_taps end] [lindex $taps end]] {
    set strips [concat [expr {$rail_h / 2 - 0.085}] $taps]
    if {$x == $vss_x} {set strips [concat $strips $switch_taps]}
    foreach y $strips {stack $x [expr {$y + 0.085}]}
    foreach y $vss_lanes {via via2 $x $y}
    column $x [expr {$rail_h / 2 - 0.3}] [expr {$top + 0.4}]
}
foreach y [list [expr {$rail_h / 2 - 0.085}] $band_low $band_tap] {stack $band_vss [expr {$y + 0.085}]}
column $band_vss [expr {$rail_h / 2 - 0.3}] [expr {$band_tap + 0.4}]

# PORTS
pin vdd m1 [expr {$pwell_x1 + 0.4}] $vdd_tap [expr {$pwell_x1 + 1.0}] [expr {$vdd_tap + $tap_h}]
pin vss m1 $cell_x1 0 [expr {$cell_x1 + 2}] $rail_h
pin vbn m2 [expr {[tcl::mathfunc::min {*}$reach(vbn)] - 0.3}] [expr {$bus(vbn) - 0.25}] \
    [expr {[tcl::mathfunc::min {*}$reach(vbn)] + 0.3}] [expr {$bus(vbn) + 0.25}]
set x [expr {($tap_hi_x(-1) + $tap_hi_x(1)) / 2}]
pin tap_hi m2 [expr {$x - 0.3}] [expr {$tap_hi_y - 0.18}] [expr {$x + 0.3}] [expr {$tap_hi_y + 0.18}]
pin tap_lo m3 [expr {$xt - 0.2}] [expr {$band_y - 0.2}] [expr {$xt + 0.2}] [expr {$band_y + 0.2}]
pin cal_short m3 [expr {$shift_x - 0.2}] [expr {$cal_short_y - 0.2}] [expr {$shift_x + 0.2}] [expr {$cal_short_y + 0.2}]
foreach bit {5 4 3 2 1 0} {
    set x [expr {$axis($bit) + 0.8}]
    pin code$bit m3 [expr {$x - 0.2}] [expr {$code_y($bit) - 0.2}] [expr {$x + 0.2}] [expr {$code_y($bit) + 0.2}]
}
pin outp m2 $outp_x1 [expr {$plus_top - 0.18}] [expr {$outp_x1 + 0.6}] [expr {$plus_top + 0.18}]
pin outn m1 [expr {$well_x1 + 0.4}] $ntap_y [expr {$well_x1 + 1.0}] [expr {$ntap_y + $tap_h}]

# OUTPUT
writeall force
gds write dasla_dac.gds
select top cell
lassign [lmap v [box values] {magic::i2u $v}] x1 y1 x2 y2
puts "dasla_dac [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um"
quit -noprompt
