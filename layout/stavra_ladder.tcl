# UNITS AND HELPERS

set pitch 1.89          ;# unit resistor pitch, 1.41 um body and the generator's 0.48 um space
set slots 133           ;# every row: slot -1, slots 0 to 130, slot 131
set row_pitch 22.0

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hwire {layer x1 x2 y width} { rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}] }
proc vwire {layer x y1 y2 width} { rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2 }

proc centred {x y size} {
    set half [expr {$size / 2.0}]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
}

proc mcon {x y} { centred $x $y 0.17; sky130::mcon_draw }
proc via1 {x y} { centred $x $y 0.26; sky130::via1_draw }
proc via2 {x y} { centred $x $y 0.28; sky130::via2_draw }
proc via12 {x y} { via1 $x $y; via2 $x $y }

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

proc port_label {name layer x y} {
    centred $x $y 0.1
    label $name c $layer
    port make
}

# Slot centre of a resistor row, leaf switch and upper switch
proc slot_x {slot} { return [expr {$slot * $::pitch}] }
proc leaf_x {leaf} { return [expr {(2 * $leaf + 1.5) * $::pitch}] }
proc upper_x {position} { return [expr {(2 * $position + 0.5) * $::pitch}] }

# DEVICE CELLS

proc device_cell {name generator parameters} {
    load $name
    box values 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
}

device_cell stavra_ladder_row sky130_fd_pr__res_high_po_1p41 [list l 16 nx $slots guard 0]
device_cell stavra_ladder_switch_n sky130_fd_pr__nfet_01v8_lvt {w 0.42 l 0.5 guard 0 topc 0 botc 1}
device_cell stavra_ladder_switch_p sky130_fd_pr__pfet_01v8_lvt {w 0.42 l 0.5 guard 0 topc 1 botc 0}
device_cell stavra_ladder_inverter_n sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 guard 0 topc 0 botc 1}
device_cell stavra_ladder_inverter_p sky130_fd_pr__pfet_01v8 {w 0.84 l 0.15 guard 0 topc 1 botc 0}

load stavra_ladder_flat_source
box values 0 0 0 0

# TREE ROWS
# Each row from the bottom: gate tracks of the NMOS (metal3), substrate tap, NMOS,
# node tracks (metal2), PMOS, well tap, gate tracks of the PMOS (metal3).

set controls {HALF HALF_B CODE0 CODE0_B CODE1 CODE1_B CODE2 CODE2_B CODE3 CODE3_B CODE4 CODE4_B}
set left_edge -32.6
set right_edge [expr {[slot_x 131] + 1.2}]

proc tree_row {name base control_names node_names} {
    upvar #0 $name row
    set count [llength $control_names]
    set row(base) $base
    set row(ntrack) {}
    set row(ptrack) {}
    set row(node) {}
    set row(ptap) [expr {$base + 0.5 + 0.8 * ($count - 1) + 0.6}]
    set row(yn) [expr {$row(ptap) + 0.895}]
    set y [expr {$row(yn) + 0.965}]
    foreach node $node_names {
        dict set row(node) $node $y
        set y [expr {$y + 0.8}]
    }
    set row(yp) [expr {$y - 0.8 + 0.99}]
    set row(ntap) [expr {$row(yp) + 1.125}]
    set index 0
    foreach signal $control_names {
        dict set row(ntrack) $signal [expr {$base + 0.5 + 0.8 * $index}]
        dict set row(ptrack) $signal [expr {$row(yp) + 1.81 + 0.8 * $index}]
        incr index
    }
    set row(top) [expr {$row(yp) + 1.81 + 0.8 * ($count - 1) + 0.5}]
}

# Tap strips are painted diffusion first, so the contacts are not painted over
proc tap_strip {contact diffusion y} {
    set x1 $::left_edge
    set x2 $::right_edge
    rect $diffusion [expr {$x1 - 0.12}] [expr {$y - 0.085}] [expr {$x2 + 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

proc row_fixtures {name} {
    upvar #0 $name row
    foreach signal [dict keys $row(ntrack)] {
        hwire metal3 $::left_edge $::right_edge [dict get $row(ntrack) $signal] 0.4
        hwire metal3 $::left_edge $::right_edge [dict get $row(ptrack) $signal] 0.4
    }
    tap_strip psc psd $row(ptap)
    tap_strip nsc nsd $row(ntap)
    rect nwell [expr {$::left_edge - 0.5}] [expr {$row(yp) - 1.0}] [expr {$::right_edge + 0.5}] [expr {$row(ntap) + 0.4}]
}

tree_row upper 0.0 $controls {L1 L2 L3 L4 VTAP}
tree_row leaf [expr {$upper(top) + 1.0}] {HALF HALF_B} {L0}
row_fixtures upper
row_fixtures leaf

# Gate lines down to the NMOS gate track and up to the PMOS gate track
proc gate_tracks {name x n_signal p_signal p_offset} {
    upvar #0 $name row
    set track [dict get $row(ntrack) $n_signal]
    vwire metal1 $x [expr {$row(yn) - 0.3}] $track 0.26
    via12 $x $track
    set track [dict get $row(ptrack) $p_signal]
    vwire metal1 $x [expr {$row(yp) + $p_offset}] $track 0.26
    via12 $x $track
}

# One transmission gate: in and out lines join the sources and the drains
proc switch_gate {name x in_node out_node n_gate p_gate} {
    upvar #0 $name row
    set yn $row(yn)
    set yp $row(yp)
    place stavra_ladder_switch_n $x $yn
    place stavra_ladder_switch_p $x $yp
    rect metal1 [expr {$x - 0.51}] [expr {$yn - 0.055}] [expr {$x - 0.28}] [expr {$yp + 0.03}]
    rect metal1 [expr {$x + 0.28}] [expr {$yn - 0.055}] [expr {$x + 0.51}] [expr {$yp + 0.03}]
    gate_tracks $name $x $n_gate $p_gate 0.3
    if {[dict exists $row(node) $in_node]} { via1 [expr {$x - 0.395}] [dict get $row(node) $in_node] }
    if {[dict exists $row(node) $out_node]} { via1 [expr {$x + 0.395}] [dict get $row(node) $out_node] }
}

# LEAF ROW
# Leaves follow the string, H0 T0 H1 T1 ... T31, one tap every two unit pitches.
for {set k 0} {$k < 32} {incr k} {
    switch_gate leaf [leaf_x [expr {2 * $k}]] H$k L0 HALF HALF_B
    switch_gate leaf [leaf_x [expr {2 * $k + 1}]] T$k L0 HALF_B HALF
    hwire metal2 [expr {[leaf_x [expr {2 * $k}]] + 0.215}] [expr {[leaf_x [expr {2 * $k + 1}]] + 0.575}] [dict get $leaf(node) L0] 0.36
}

# UPPER ROW
# Every switch of levels 1 to 5 sits at an odd multiple of a power of two, so one row
# holds them all, each under the middle of the node that it selects from.
set level_signal {0 {} 1 CODE0 2 CODE1 3 CODE2 4 CODE3 5 CODE4}
for {set position 1} {$position < 64} {incr position} {
    if {$position == 32} continue
    set level 1
    while {($position >> ($level - 1)) % 2 == 0} { incr level }
    set index [expr {$position >> $level}]
    set bit [dict get $level_signal $level]
    set in_node L[expr {$level - 1}]
    set out_node [expr {$level == 5 ? "VTAP" : "L$level"}]
    set x [upper_x $position]
    if {$index % 2 == 0} {
        switch_gate upper $x $in_node $out_node ${bit}_B $bit
    } else {
        switch_gate upper $x $in_node $out_node $bit ${bit}_B
    }

    # Node tracks run from the left child's out line to the right child's
    if {($position >> $level) % 2 == 0} {
        set right [upper_x [expr {$position + (1 << $level)}]]
        hwire metal2 [expr {$x + 0.215}] [expr {$right + 0.575}] [dict get $upper(node) $out_node] 0.36
    }

    # Level 1 takes its input from the leaf row's L0 node above
    if {$level == 1} {
        vwire metal2 [expr {$x - 0.395}] [expr {$upper(yp) - 0.18}] [dict get $leaf(node) L0] 0.14
        via1 [expr {$x - 0.395}] [expr {$upper(yp) - 0.18}]
    }
}

# CONTROL INVERTERS
set position -1
foreach signal {HALF CODE0 CODE1 CODE2 CODE3 CODE4} {
    set x [upper_x $position]
    set yn $upper(yn)
    set yp $upper(yp)
    place stavra_ladder_inverter_n $x $yn
    place stavra_ladder_inverter_p $x $yp

    gate_tracks upper $x $signal $signal 0.5

    # Sources to the taps
    rect metal1 [expr {$x - 1.03}] [expr {$yn + 0.025}] [expr {$x - 0.105}] [expr {$yn + 0.285}]
    rect metal1 [expr {$x - 1.03}] [expr {$upper(ptap) - 0.1}] [expr {$x - 0.77}] [expr {$yn + 0.285}]
    mcon [expr {$x - 0.9}] $upper(ptap)
    rect metal1 [expr {$x - 1.03}] [expr {$yp - 0.3}] [expr {$x - 0.105}] [expr {$yp - 0.04}]
    rect metal1 [expr {$x - 1.03}] [expr {$yp - 0.3}] [expr {$x - 0.77}] [expr {$upper(ntap) + 0.1}]
    mcon [expr {$x - 0.9}] $upper(ntap)

    # Output to the complement tracks of both channels
    rect metal1 [expr {$x + 0.105}] [expr {$yn + 0.025}] [expr {$x + 1.03}] [expr {$yn + 0.285}]
    rect metal1 [expr {$x + 0.105}] [expr {$yp - 0.3}] [expr {$x + 1.03}] [expr {$yp - 0.04}]
    rect metal1 [expr {$x + 0.77}] [expr {$yn + 0.025}] [expr {$x + 1.03}] [expr {$yp - 0.04}]
    via1 [expr {$x + 0.9}] [expr {$yn + 0.155}]
    via1 [expr {$x + 0.9}] [expr {$yp - 0.17}]
    set track [dict get $upper(ntrack) ${signal}_B]
    vwire metal2 [expr {$x + 0.9}] $track [expr {$yn + 0.155}] 0.2
    via2 [expr {$x + 0.9}] $track
    set track [dict get $upper(ptrack) ${signal}_B]
    vwire metal2 [expr {$x + 0.9}] [expr {$yp - 0.17}] $track 0.2
    via2 [expr {$x + 0.9}] $track
    incr position -1
}

# LEFT SPINE
# The inputs join their NMOS and PMOS tracks, HALF and its complement reach the leaf
# row, the taps reach VDD and VSS.
set spine {HALF -24.6 HALF_B -25.4 VSS -26.6 VDD -27.6 CODE0 -28.6 CODE1 -29.4 CODE2 -30.2 CODE3 -31.0 CODE4 -31.8}
foreach signal {HALF HALF_B} {
    set x [dict get $spine $signal]
    vwire metal2 $x [expr {[dict get $upper(ntrack) $signal] - 0.2}] [expr {[dict get $leaf(ptrack) $signal] + 0.2}] 0.3
    foreach tracks [list $upper(ntrack) $upper(ptrack) $leaf(ntrack) $leaf(ptrack)] {
        via2 $x [dict get $tracks $signal]
    }
}
foreach signal {CODE0 CODE1 CODE2 CODE3 CODE4} {
    set x [dict get $spine $signal]
    vwire metal2 $x [expr {[dict get $upper(ntrack) $signal] - 0.2}] [expr {[dict get $upper(ptrack) $signal] + 0.2}] 0.3
    via2 $x [dict get $upper(ntrack) $signal]
    via2 $x [dict get $upper(ptrack) $signal]
}
foreach {signal tap} {VSS ptap VDD ntap} {
    set x [dict get $spine $signal]
    vwire metal2 $x [expr {$upper($tap) - 0.2}] [expr {$leaf($tap) + 0.2}] 0.3
    foreach y [list $upper($tap) $leaf($tap)] { mcon $x $y; via1 $x $y }
}

# RESISTOR ROWS
# Three identical rows of 133 units. Row A holds the 64 half-unit pairs and the top
# segment, row B the first 131 units of the bottom resistor, row C the rest of the
# bottom resistor and the 63 units of the top resistor. The slots left over at the
# row ends are dummies with both ends on VSS, which LVS drops.
set row_a [expr {$leaf(top) + 11.0}]
set row_b [expr {$row_a + $row_pitch}]
set row_c [expr {$row_b + $row_pitch}]
foreach y [list $row_a $row_b $row_c] { place stavra_ladder_row [slot_x 65] $y }

# Nets at the bottom and top end of every slot
proc set_ends {row slot bottom top} {
    set ::ends($row,$slot,bottom) $bottom
    set ::ends($row,$slot,top) $top
}
foreach row {a b c} {
    for {set slot -1} {$slot <= 131} {incr slot} { set_ends $row $slot VSS VSS }
}

# Row A: pair q joins string nodes q and q + 1, node 0 is RB0 and the taps follow
proc string_node {index} {
    if {$index == 0} { return RB0 }
    set k [expr {($index - 1) / 2}]
    return [expr {$index % 2 ? "H$k" : "T$k"}]
}
for {set slot 0} {$slot < 128} {incr slot} {
    set pair [expr {$slot / 2}]
    set lower [string_node $pair]
    set upper_node [string_node [expr {$pair + 1}]]
    if {$pair % 2 == 0} { set_ends a $slot $lower $upper_node } else { set_ends a $slot $upper_node $lower }
}
set_ends a 128 T31 VCORE
set_ends a 129 RS1 VCORE
set_ends a 130 RS1 T31

# Row B: RB1 to RB131 left to right
for {set slot 0} {$slot <= 130} {incr slot} {
    set from RB$slot
    set to RB[expr {$slot + 1}]
    if {$slot % 2 == 0} { set_ends b $slot $from $to } else { set_ends b $slot $to $from }
}

# Row C: RB132 to RB177 right to left from slot 130, then the top resistor from VCORE to VX
for {set k 0} {$k <= 45} {incr k} {
    set from RB[expr {131 + $k}]
    set to [expr {$k == 45 ? "VSS" : "RB[expr {132 + $k}]"}]
    if {$k % 2 == 0} { set_ends c [expr {130 - $k}] $from $to } else { set_ends c [expr {130 - $k}] $to $from }
}
for {set k 0} {$k <= 62} {incr k} {
    set from [expr {$k == 0 ? "VCORE" : "RT[expr {63 - $k}]"}]
    set to [expr {$k == 62 ? "VX" : "RT[expr {62 - $k}]"}]
    if {$k % 2 == 0} { set_ends c [expr {84 - $k}] $to $from } else { set_ends c [expr {84 - $k}] $from $to }
}

# Straps join neighbouring heads on the same net
proc head_y {row end} {
    set centre [set ::row_$row]
    return [expr {$end eq "top" ? $centre + 9.0 : $centre - 9.0}]
}
proc strap {row end first last} {
    set y [head_y $row $end]
    rect metal1 [expr {[slot_x $first] - 0.655}] [expr {$y - 1.05}] [expr {[slot_x $last] + 0.655}] [expr {$y + 1.05}]
}
foreach row {a b c} {
    foreach end {bottom top} {
        set first -1
        for {set slot 0} {$slot <= 131} {incr slot} {
            if {$ends($row,$slot,$end) ne $ends($row,$first,$end)} {
                strap $row $end $first [expr {$slot - 1}]
                set first $slot
            }
        }
        strap $row $end $first 131
    }
}

# Taps down to the leaf inputs, over row A in metal2
for {set leaf_index 0} {$leaf_index < 64} {incr leaf_index} {
    set x [expr {[leaf_x $leaf_index] - 0.395}]
    set y [head_y a [expr {$leaf_index % 2 ? "bottom" : "top"}]]
    via1 $x $y
    vwire metal2 $x [expr {$leaf(yp) - 0.18}] $y 0.14
    via1 $x [expr {$leaf(yp) - 0.18}]
}

# RB0 from row A to row B
vwire metal2 [slot_x 0] [head_y a bottom] [head_y b bottom] 0.3
via1 [slot_x 0] [head_y a bottom]
via1 [slot_x 0] [head_y b bottom]

# RB131 from row B to row C
vwire metal1 [slot_x 130] [head_y b top] [head_y c bottom] 0.5

# T31 from the top segment's outer unit back to the tap strap
set y_mid $row_a
via1 [slot_x 130] [head_y a top]
vwire metal2 [slot_x 130] $y_mid [head_y a top] 0.3
hwire metal2 [expr {[slot_x 128] - 0.15}] [expr {[slot_x 130] + 0.15}] $y_mid 0.3
vwire metal2 [slot_x 128] [head_y a bottom] $y_mid 0.3
via1 [slot_x 128] [head_y a bottom]

# VCORE from the top resistor down to the top segment, in metal3 above everything
set y_lane [expr {$row_c + 11.0}]
via12 [slot_x 84] [head_y c top]
vwire metal3 [slot_x 84] [head_y c top] $y_lane 0.4
hwire metal3 [expr {[slot_x 84] - 0.2}] [expr {[slot_x 128.5] + 0.2}] $y_lane 0.4
vwire metal3 [slot_x 128.5] [head_y a top] $y_lane 0.4
via12 [slot_x 128.5] [head_y a top]

# VSS: the bottom resistor's end, the dummies and the leaf row's substrate tap
set y_lane [expr {$row_b + 11.0}]
via1 [slot_x 85] [head_y c bottom]
vwire metal2 [slot_x 85] $y_lane [head_y c bottom] 0.3
hwire metal2 [expr {[slot_x -1] - 0.15}] [expr {[slot_x 85] + 0.15}] $y_lane 0.3
foreach slot {-1 131} {
    set x [slot_x $slot]
    vwire metal2 $x [expr {$leaf(ptap) - 0.2}] [head_y c top] 0.3
    mcon $x $leaf(ptap)
    via1 $x $leaf(ptap)
    foreach row {a b c} {
        via1 $x [head_y $row bottom]
        via1 $x [head_y $row top]
    }
}

# PORTS
port_label VDD metal2 [dict get $spine VDD] $leaf(ntap)
port_label VSS metal2 [dict get $spine VSS] $leaf(ptap)
port_label VX metal1 [slot_x 22] [head_y c bottom]
port_label VTAP metal2 [upper_x 32] [dict get $upper(node) VTAP]
foreach signal {CODE4 CODE3 CODE2 CODE1 CODE0 HALF} {
    port_label $signal metal3 [expr {$left_edge + 0.3}] [dict get $upper(ntrack) $signal]
}

# FLATTEN AND WRITE
# The GDS is written flat, so implants of neighbouring instances are merged by Magic.
select top cell
expand
flatten stavra_ladder
load stavra_ladder
file mkdir build/gds
gds write build/gds/stavra_ladder.gds
file mkdir build/lef
select top cell
lef write build/lef/stavra_ladder.lef
quit -noprompt
