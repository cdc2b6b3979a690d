# SIZES
# Devices and resistors follow the dasla_driver schematic, which holds the CML driver
# and the swing loop's replica half-circuit at a quarter of its size. The replica's
# match to the driver sets the output swing, so the two tails share rows and the six
# load segments share one bank.
set pair_l        0.15
set pair_finger_w 5
set pair_fingers  12      ;# per device
set replica_pair_fingers 3
set cascode_finger_w 10
set cascode_fingers 8
set replica_cascode_fingers 2
set tail_l        0.5
set tail_finger_w 8       ;# wide fingers keep the chain's device count down
set tail_units    24      ;# two fingers a unit
set replica_tail_units 6
set tail_rows     1
set res_w 4 ; set res_l 8
set cap_side      6
set replica_x     10.0    ;# axis of the replica's pair and cascode

# SPACING
set lane_gap   0.2
set row_gap    0.7
set tap_h      0.17
set bus_h      0.5
set bus_pitch  2.0
set rail_h     2.0
set res_gap    0.6
set edge_out   0.9
set cap_x      16.0       ;# filter capacitor centres, one each side
set ground_x   22.0       ;# ground columns, one each side

if {$pair_fingers % 2 || ($tail_units + $replica_tail_units) % ($tail_rows * 5)} {
    error "pair fingers must be even and the tail units must fill rows of AABAA groups"
}
if {$tail_units != 4 * $replica_tail_units} {error "the replica tail must be a quarter of the driver tail"}

# HELPERS
# Every dummy off vss is held off its row's nets.
set dummy_hold 1
source ../../layout/draw.tcl

# DRIVER
cellname create dasla_driver
load dasla_driver

# Tail rows from the bottom rail up. Each group of five units holds four of the driver
# tail (A) and one of the replica tail (B), centred, so that both tails have their
# centroid on the axis of every row.
set units_per_row [expr {($tail_units + $replica_tail_units) / $tail_rows}]
set tail_pattern [string repeat AABAA [expr {$units_per_row / 5}]]
set y $rail_h
set tails {}
set taps {}
for {set r 0} {$r < $tail_rows} {incr r} {
    set centre [expr {$y + $row_gap + $tail_finger_w / 2.0 + 0.44}]
    mos_row tail$r sky130_fd_pr__nfet_01v8 $tail_l $tail_finger_w [fingers $tail_pattern 2] \
        {A vtail B vtail} {A t B tr} vss {vss t tr} 0 $centre
    lappend tails tail$r
    set y [expr {$centre + $tail_finger_w / 2.0 + 0.44 + $row_gap}]
    lappend taps $y
    set y [expr {$y + $tap_h}]
}
set tail_taps $taps

# cascodes, driver on the axis and replica beside it
set centre [expr {$y + $row_gap + $cascode_finger_w / 2.0 + 0.44}]
mos_row cascode sky130_fd_pr__nfet_01v8 $pair_l $cascode_finger_w [fingers A $cascode_fingers] \
    {A vcas} {A s} t {t s} 0 $centre
mos_row replica_cascode sky130_fd_pr__nfet_01v8 $pair_l $cascode_finger_w [fingers A $replica_cascode_fingers] \
    {A vcas} {A sr} tr {tr sr} $replica_x $centre
set cap_y $centre
set y [expr {$centre + $cascode_finger_w / 2.0 + 0.44 + $row_gap}]
lappend taps $y
set y [expr {$y + $tap_h}]

# The pair's sources are strapped in the lower part of each contact and its drains in
# the upper part, as in the core, to halve the coupling from each drain to the source.
set pair_metal {viasrc +40 viadrn -60}
set centre [expr {$y + $row_gap + $pair_finger_w / 2.0 + 0.44}]
mos_row pair sky130_fd_pr__nfet_01v8_lvt $pair_l $pair_finger_w [fingers ABBA [expr {$pair_fingers / 2}]] \
    {A inp B inn} {A outn B outp} s {s {outn outp}} 0 $centre $pair_metal
mos_row replica_pair sky130_fd_pr__nfet_01v8_lvt $pair_l $pair_finger_w [fingers A $replica_pair_fingers] \
    {A vsw} {A rp} sr {sr rp} $replica_x $centre
set y [expr {$centre + $pair_finger_w / 2.0 + 0.44 + $row_gap}]
lappend taps $y
set y [expr {$y + $tap_h + $row_gap}]

# buses, the input pair's gate bus lowest because its end joins rise in metal2
foreach net {inp inn outn outp} {
    set bus($net) [expr {$y + $bus_h / 2}]
    set y [expr {$y + $bus_pitch}]
}
set bank_y [expr {$y + $row_gap}]

set tail_edge [expr {$row(tail0,x1) + $edge_out}]
set half_w [expr {$tail_edge + 1.2}]

# TAILS
# Tail gates leave both row ends for a metal2 line at each side, which runs out to
# the left edge as vtail.
foreach s {-1 1} {
    set ys [join_tail_gates $s vtail]
    set x [expr {$s * $tail_edge}]
}
set vtail_y $row(tail0,top)
rect m2 -$half_w [expr {$vtail_y - 0.18}] -$tail_edge [expr {$vtail_y + 0.18}]

# Tail drains rise to the cascode sources: the driver's at two columns over its
# source contacts, the replica's at the replica axis.
set t_ys [list $row(cascode,t)]
set tr_ys [list $row(replica_cascode,tr)]
foreach name $tails {
    lappend t_ys $row($name,t)
    lappend tr_ys $row($name,tr)
}
set cascode_pitch $row(cascode,pitch)
foreach s {-1 1} {drop [expr {$s * 2 * $cascode_pitch}] $t_ys}
drop $replica_x $tr_ys

# CASCODES
# The driver's cascode gates join at both row ends, the replica's at its left end, and
# one metal2 line at the bottom pads ties them and leaves at the left edge as vcas.
foreach s {-1 1} {
    lassign [end_join cascode vcas $s] xe y1 y2
    rect m2 [expr {$xe - 0.18}] [expr {$y1 - 0.18}] [expr {$xe + 0.18}] [expr {$y2 + 0.18}]
    set vcas_x($s) $xe
}
lassign [end_join replica_cascode vcas -1] xe y1 y2
rect m2 [expr {$xe - 0.18}] [expr {$y1 - 0.18}] [expr {$xe + 0.18}] [expr {$y2 + 0.18}]
set vcas_y $row(cascode,bottom)
rect m2 $vcas_x(1) [expr {$vcas_y - 0.18}] $xe [expr {$vcas_y + 0.18}]
rect m2 -$half_w [expr {$vcas_y - 0.18}] $vcas_x(-1) [expr {$vcas_y + 0.18}]

# cascode drains to the pair's and the replica pair's sources
drop 0 [list $row(cascode,s) $row(pair,s)]
drop $replica_x [list $row(replica_cascode,sr) $row(replica_pair,sr)]

# PAIR, DRAWN FOR THE LEFT AND MIRRORED
# Columns stand over source contacts, so that none runs along a drain: the inn gates
# two pitches out, outp four pitches out, and outn at the end source contact, where
# its lane is carried one pitch out.
set pitch $row(pair,pitch)
set end_contact [expr {$pair_fingers + 0.0}]
abba_pair_routes inp inn $end_contact

# replica pair gate, joined at its right end and out to the right edge as vsw
lassign [end_join replica_pair vsw 1] xe y1 y2
rect m2 [expr {$xe - 0.18}] [expr {$y1 - 0.18}] [expr {$xe + 0.18}] [expr {$y2 + 0.18}]
rect m2 $xe [expr {$y2 - 0.18}] $half_w [expr {$y2 + 0.18}]
set vsw_y $y2

# FILTER CAPACITORS
# One MIM capacitor each side of the cascodes, bottom plate to the ground column and
# top plate up in metal4 to its output bus.
foreach s {-1 1} net {outn outp} {
    set cx [expr {$s * $cap_x}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cap_side l $cap_side nx 1 ny 1]
    getcell $cell child 0 0 parent [um $cx] [um $cap_y]
    rect m3 [expr {min($cx, $s * $ground_x)}] [expr {$cap_y - 0.5}] [expr {max($cx, $s * $ground_x)}] [expr {$cap_y + 0.5}]
    set px [expr {$cx - 1.2}]
    rect m4 [expr {$px - 0.5}] [expr {$cap_y + 1.0}] [expr {$px + 0.5}] [expr {$bus($net) + 0.3}]
    via via3 $px $bus($net)
    via via2 $px $bus($net)
    rect m3 [expr {$px - 0.3}] [expr {$bus($net) - 0.3}] [expr {$px + 0.3}] [expr {$bus($net) + 0.3}]
    lappend reach($net) $px
}

# LOAD BANK
# Six equal segments of res_generic_po with a dummy at each end: the replica's four
# on both sides of the driver's two, so that both sets share one centroid.
set kinds {dummy r1 rln r2 r3 rlp r4 dummy}
lassign [resistor_bank sky130_fd_pr__res_generic_po [llength $kinds] $res_l] top columns
foreach kind $kinds x $columns {set res_x($kind) $x}
set vdd_y [expr {$top + 1.0}]
set hw [expr {$res_w / 2.0 - 0.2}]
set low [expr {$bank_y + 0.9}]
set high [expr {$top - 0.9}]

# loads down to their output buses
foreach kind {rln rlp} net {outn outp} {
    set x $res_x($kind)
    rect m1 [expr {$x - 0.14}] [expr {$bus($net) - 0.2}] [expr {$x + 0.14}] [expr {$bank_y + 1.3}]
    via via1 $x $bus($net)
    lappend reach($net) $x
}

# replica snake: r1 and r3 in metal2 across the loads' bottom heads, r2 at the top
foreach {from to} {r1 r2 r3 r4} {
    via via1 $res_x($from) $low
    via via1 $res_x($to) $low
    rect m2 [expr {$res_x($from) - 0.2}] [expr {$low - 0.3}] [expr {$res_x($to) + 0.2}] [expr {$low + 0.3}]
}
rect m1 $res_x(r2) [expr {$top - 1.3}] $res_x(r3) [expr {$top - 0.5}]

# vdd ends, dummies and the replica's output
foreach kind {r1 rln rlp} {
    set x $res_x($kind)
    rect m1 [expr {$x - $hw}] [expr {$top - 1.0}] [expr {$x + $hw}] $vdd_y
}
foreach x [list $res_x(dummy) [expr {-$res_x(dummy)}]] {
    rect m1 [expr {$x - $hw}] [expr {$bank_y + 0.1}] [expr {$x + $hw}] $vdd_y
}
set rp_x $replica_x
stack $rp_x $high
drop $rp_x [list $row(replica_pair,rp) $high]

# GROUND, BUSES, TAPS AND RAILS
# The outer columns tie the rail, every tap strip, the tail sources and the capacitors'
# bottom plates; the inner ones the tail rows only.
set vss_ys {}
foreach name $tails {lappend vss_ys $row($name,vss)}
foreach s {-1 1} {
    foreach x [list [expr {$s * $ground_x}] [expr {$s * 12.0}]] strips [list $taps $tail_taps] {
        foreach y [concat [expr {$rail_h / 2}] [lmap t $strips {expr {$t + 0.085}}]] {stack $x $y}
        drop $x $vss_ys
        column $x [expr {$rail_h / 2}] [expr {[lindex $strips end] + 0.3}]
    }
}

# Each bus runs only as far as its connections; the inputs reach the left edge and the
# outputs the right edge.
foreach net {inp inn} {lappend reach($net) [expr {-$half_w + 0.3}]}
foreach net {outp outn} {lappend reach($net) [expr {$half_w - 0.3}]}
foreach net [array names bus] {
    set x1 [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.3}]
    rect m2 $x1 [expr {$bus($net) - $bus_h / 2}] $x2 [expr {$bus($net) + $bus_h / 2}]
}
set tap_w [expr {$half_w - 0.5}]
foreach y $taps {tap_strip -$tap_w $tap_w $y}
set cell_h [supply_rails $tap_w]

# PORTS
pin vtail m2 -$half_w [expr {$vtail_y - 0.18}] [expr {-$half_w + 0.5}] [expr {$vtail_y + 0.18}]
pin vcas m2 -$half_w [expr {$vcas_y - 0.18}] [expr {-$half_w + 0.5}] [expr {$vcas_y + 0.18}]
pin vsw m2 [expr {$half_w - 0.5}] [expr {$vsw_y - 0.18}] $half_w [expr {$vsw_y + 0.18}]
pin inp m2 -$half_w [expr {$bus(inp) - 0.25}] [expr {-$half_w + 0.5}] [expr {$bus(inp) + 0.25}]
pin inn m2 -$half_w [expr {$bus(inn) - 0.25}] [expr {-$half_w + 0.5}] [expr {$bus(inn) + 0.25}]
pin outp m2 [expr {$half_w - 0.5}] [expr {$bus(outp) - 0.25}] $half_w [expr {$bus(outp) + 0.25}]
pin outn m2 [expr {$half_w - 0.5}] [expr {$bus(outn) - 0.25}] $half_w [expr {$bus(outn) + 0.25}]
set y [expr {($bus(outp) + $bank_y) / 2}]
pin rp m3 [expr {$rp_x - 0.2}] [expr {$y - 0.2}] [expr {$rp_x + 0.2}] [expr {$y + 0.2}]

# STACK NODES
# The tails' and cascodes' joints carry the schematic's names (t, s, tr, sr), so that
# benches probe them by name in the extracted netlist.
foreach net {t s} x [list [expr {2 * $cascode_pitch}] 0] y [list $row(tail0,t) $row(pair,s)] {
    mark $net m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
foreach net {tr sr} y [list $row(tail0,tr) $row(replica_pair,sr)] {
    mark $net m3 [expr {$replica_x - 0.2}] [expr {$y - 0.2}] [expr {$replica_x + 0.2}] [expr {$y + 0.2}]
}

# OUTPUT
writeall force
gds write dasla_driver.gds
puts "dasla_driver [format %.2f [expr {2 * $half_w}]] x [format %.2f $cell_h] um"
quit -noprompt
