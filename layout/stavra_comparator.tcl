# HELPERS

proc rect {layer x1 y1 x2 y2} {
    if {$::dry} return
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc around {x y half} {
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
}

proc via1 {x y} { if {!$::dry} { around $x $y 0.13; sky130::via1_draw } }
proc via2 {x y} { if {!$::dry} { around $x $y 0.16; sky130::via2_draw } }

# Via1 with both metals stretched vertically, for S/D contacts of short devices whose
# contact columns are too close for the kit's wide first-metal pad
proc via1sd {x y} {
    if {$::dry} return
    around $x $y 0.13
    paint via1
    box grow n 0.05um
    box grow s 0.05um
    paint m1
    paint m2
}

proc track {y x1 x2} { rect m2 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}] }

proc generate {cell device params} {
    load $cell
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]
}

proc place {cell x y} {
    if {$::dry} return
    load stavra_comparator
    box values 0 0 0 0
    box position ${x}um ${y}um
    getcell $cell child 0 0
}

# Substrate or well tap strip with its first metal
proc tap {kind x1 x2 y} {
    if {$::dry} return
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $cont [expr {$x1 + 0.12}] [expr {$y - 0.13}] [expr {$x2 - 0.12}] [expr {$y + 0.13}]
    rect li [expr {$x1 + 0.02}] [expr {$y - 0.13}] [expr {$x2 - 0.02}] [expr {$y + 0.13}]
    box values [expr {$x1 + 0.2}]um [expr {$y - 0.085}]um [expr {$x2 - 0.2}]um [expr {$y + 0.085}]um
    sky130::mcon_draw
    rect m1 [expr {$x1 + 0.14}] [expr {$y - 0.2}] [expr {$x2 - 0.14}] [expr {$y + 0.2}]
}

# Well tap column, joined at its top to the tap strip at yt
proc ncolumn {x y1 yt} {
    if {$::dry} return
    set y2 [expr {$yt - 0.3}]
    rect nsd [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect nsc [expr {$x - 0.13}] [expr {$y1 + 0.12}] [expr {$x + 0.13}] [expr {$y2 - 0.12}]
    rect li [expr {$x - 0.13}] [expr {$y1 + 0.02}] [expr {$x + 0.13}] [expr {$yt - 0.13}]
    box values [expr {$x - 0.085}]um [expr {$y1 + 0.2}]um [expr {$x + 0.085}]um [expr {$y2 - 0.2}]um
    sky130::mcon_draw
    rect m1 [expr {$x - 0.2}] [expr {$y1 + 0.14}] [expr {$x + 0.2}] [expr {$yt - 0.2}]
}

# Riser from a bus track to the local tracks of the same net
proc riser {net x ys} {
    set bus [dict get $::bus $net]
    set low [tcl::mathfunc::min $bus {*}$ys]
    set high [tcl::mathfunc::max $bus {*}$ys]
    dict lappend ::reach $net $x
    if {$::dry} return
    rect m3 [expr {$x - 0.21}] [expr {$low - 0.2}] [expr {$x + 0.21}] [expr {$high + 0.2}]
    via2 $x $bus
    foreach y $ys { via2 $x $y }

    # close the m2 notch between two close levels of one net
    set ys [lsort -real $ys]
    for {set i 1} {$i < [llength $ys]} {incr i} {
        set y1 [lindex $ys [expr {$i - 1}]]
        set y2 [lindex $ys $i]
        if {$y2 - $y1 < 1.0} { rect m2 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2 }
    }
}

# BUS
# One m2 track a net between the rows above and below, VSS on top under the substrate tap.
# A first pass only collects the risers, and nets whose risers do not overlap then share a
# level. Matched nets take neighbouring levels over their joint span.

set dry 0
set pairs {VO VD OP ON LP LN DP DN INP INN}
set ybelow 0.5

proc pack_bus {} {
    set blocks {}
    set done {}
    dict for {net xs} $::reach {
        if {$net eq "VSS" || $net in $done} continue
        set nets [list $net]
        set i [lsearch $::pairs $net]
        if {$i >= 0} { set nets [lrange $::pairs [expr {$i - $i % 2}] [expr {$i - $i % 2 + 1}]] }
        set all {}
        foreach member $nets { lappend all {*}[dict get $::reach $member] }
        lappend blocks [list [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all] $nets]
        lappend done {*}$nets
    }
    set ends {}
    set ::bus [dict create]
    foreach block [lsort -real -index 0 $blocks] {
        lassign $block left right nets
        set level 0
        while 1 {
            set free 1
            for {set j $level} {$j < $level + [llength $nets]} {incr j} {
                if {$j < [llength $ends] && [lindex $ends $j] + 1.5 > $left} { set free 0 }
            }
            if {$free} break
            incr level
        }
        foreach net $nets {
            while {[llength $ends] <= $level} { lappend ends -1e9 }
            lset ends $level $right
            dict set ::bus $net [expr {1.2 + 0.8 * $level}]
            incr level
        }
    }
    dict set ::bus VSS [expr {1.2 + 0.8 * ([llength $ends] - 1) + 1.1}]
    set ::ybase [expr {[dict get $::bus VSS] + 2.2}]
}

# UNIT CELLS

generate comp_p1 sky130_fd_pr__pfet_01v8 {w 1 l 0.35 guard 0 topc 0 botc 1}
generate comp_p2 sky130_fd_pr__pfet_01v8 {w 2 l 0.35 guard 0 topc 0 botc 1}
generate comp_pup sky130_fd_pr__pfet_01v8 {w 0.42 l 0.35 guard 0 topc 0 botc 1}
generate comp_pin sky130_fd_pr__pfet_01v8_lvt {w 1 l 0.5 guard 0 topc 0 botc 1}
generate comp_n1 sky130_fd_pr__nfet_01v8 {w 1 l 0.15 guard 0 topc 1 botc 0}
generate comp_n05 sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15 guard 0 topc 1 botc 0}
generate comp_n042 sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 guard 0 topc 1 botc 0}
generate comp_n15 sky130_fd_pr__nfet_01v8 {w 1.5 l 0.15 guard 0 topc 1 botc 0}
generate comp_nsw sky130_fd_pr__nfet_01v8_lvt {w 1 l 1 guard 0 topc 1 botc 0}
generate comp_p24 sky130_fd_pr__pfet_01v8_lvt {w 2 l 4 guard 0}
generate comp_p304 sky130_fd_pr__pfet_01v8_lvt {w 30 l 4 guard 0}
generate comp_p84 sky130_fd_pr__pfet_01v8_lvt {w 8 l 4 guard 0}
generate comp_n28 sky130_fd_pr__nfet_01v8 {w 2 l 8 guard 0}
generate comp_r45 sky130_fd_pr__res_high_po_0p35 {w 0.35 l 45 nx 22 guard 0}

# SMALL DEVICES
# PMOS above the bus with the gate contact below, NMOS under it with the gate contact above.
# Each terminal has its own riser, the gate in the middle and the S/D 0.8 um either side, so a
# device mirrored about its centre has its wiring mirrored too.

array set size {
    comp_p1 {p 1 0.35} comp_p2 {p 2 0.35} comp_pup {p 0.42 0.35} comp_pin {p 1 0.5}
    comp_n1 {n 1 0.15} comp_n05 {n 0.5 0.15} comp_n042 {n 0.42 0.15} comp_n15 {n 1.5 0.15}
    comp_nsw {n 1 1}
}

proc small {cell x left right gate} {
    lassign $::size($cell) kind w l
    if {$kind eq "p"} {
        set gc [expr {$w / 2.0 + 0.32}]
        set y0 [expr {$::ybase + 1.0 + $gc}]
        set yg [expr {$y0 - $gc}]
        set ysd [expr {$y0 + max(0.0, 0.62 - $gc)}]
        set ::ptop [expr {max($::ptop, $y0 + $w / 2.0)}]
    } else {
        set gc [expr {$w / 2.0 + 0.275}]
        set y0 [expr {$::ybelow - 1.0 - $gc}]
        set yg [expr {$y0 + $gc}]
        set ysd [expr {$y0 - max(0.0, 0.62 - $gc)}]
        set ::nbottom [expr {min($::nbottom, $y0 - $w / 2.0)}]
    }
    place $cell $x $y0
    set xl [expr {$x - $l / 2.0 - 0.145}]
    set xr [expr {$x + $l / 2.0 + 0.145}]
    via1sd $xl $ysd
    via1sd $xr $ysd
    rect m2 [expr {$x - 0.8}] [expr {$ysd - 0.18}] [expr {$xl + 0.13}] [expr {$ysd + 0.18}]
    rect m2 [expr {$xr - 0.13}] [expr {$ysd - 0.18}] [expr {$x + 0.8}] [expr {$ysd + 0.18}]
    riser $left [expr {$x - 0.8}] [list $ysd]
    riser $right [expr {$x + 0.8}] [list $ysd]
    via1 $x $yg
    riser $gate $x [list $yg]
}

# Well and substrate taps of a stretch of small devices, risers just right of it
proc small_taps {x1 x2} {
    set yn [expr {$::ptop + 0.9}]
    rect nwell [expr {$x1 - 0.3}] [expr {$::ybase + 0.6}] [expr {$x2 + 0.3}] [expr {$yn + 0.7}]
    tap n $x1 $x2 $yn
    via1 [expr {$x2 - 0.4}] $yn
    track $yn [expr {$x2 - 0.6}] [expr {$x2 + 1.0}]
    riser VDD [expr {$x2 + 0.8}] [list $yn]
    set yp [expr {$::nbottom - 0.9}]
    tap p $x1 $x2 $yp
    via1 [expr {$x2 - 0.4}] $yp
    track $yp [expr {$x2 - 0.6}] [expr {$x2 + 1.8}]
    riser VSS [expr {$x2 + 1.6}] [list $yp]
}

# MOS ROW
# Each unit is {left right gate}, with an empty gate for a dummy, which is tied to its left net
# in first metal. S/D nets get one m2 track each across the row, gates a track over the top or
# bottom gate contacts, and every net a riser to the bus. A row above the bus has its risers at
# the right end, and a row below it at the left end. With columns set, a well tap column stands
# between every two units.

proc mos_row {cell kind w l x0 units sd gtop gbot well {below 0} {columns 0}} {
    set pitch [expr {$l + 1.2 + 1.2 * $columns}]
    set margin [expr {$columns ? $pitch / 2.0 - $l / 2.0 : 0.0}]
    set gc [expr {$w / 2.0 + ($kind eq "p" ? 0.32 : 0.275)}]
    if {$below} {
        set yt [expr {$::ybelow - 0.7}]
        set y0 [expr {$yt - $gc - 1.0}]
    } else {
        set y0 [expr {$::ybase + $w / 2.0 + 1.2}]
        set yt [expr {$y0 + $gc + 1.0}]
    }
    set n [llength $units]
    set xfirst [expr {$x0 + $l / 2.0 + $margin + 0.6}]
    set xlast [expr {$xfirst + ($n - 1) * $pitch}]
    set xend [expr {$xlast + $l / 2.0 + $margin + 0.6}]

    # units
    set i 0
    foreach unit $units {
        lassign $unit left right gate
        set xc [expr {$xfirst + $i * $pitch}]
        set xl [expr {$xc - $l / 2.0 - 0.145}]
        set xr [expr {$xc + $l / 2.0 + 0.145}]
        place $cell $xc $y0
        via1 $xl [expr {$y0 + [dict get $sd $left]}]
        if {$gate eq ""} {
            rect m1 [expr {$xl - 0.115}] [expr {$y0 + $w / 2.0 - 0.3}] [expr {$xc - $l / 2.0 + 0.3}] [expr {$y0 + $gc + 0.115}]
            rect m1 [expr {$xc + $l / 2.0 - 0.3}] [expr {$y0 + $w / 2.0 - 0.3}] [expr {$xr + 0.115}] [expr {$y0 + $gc + 0.115}]
        } else {
            via1 $xr [expr {$y0 + [dict get $sd $right]}]
            if {$gate eq $gtop} { set side 1 } else { set side -1 }
            via1 $xc [expr {$y0 + $side * $gc}]
        }
        incr i
    }

    # well and tap
    if {$kind eq "p"} {
        rect nwell [expr {$xfirst - $l / 2.0 - $margin - 0.8}] [expr {$y0 - $w / 2.0 - 0.8}] [expr {$xlast + $l / 2.0 + $margin + 0.8}] [expr {$yt + 0.7}]
        tap n [expr {$xfirst - $l / 2.0 - $margin - 0.3}] [expr {$xlast + $l / 2.0 + $margin + 0.3}] $yt
        if {$columns} {
            for {set i 0} {$i <= $n} {incr i} {
                ncolumn [expr {$xfirst + ($i - 0.5) * $pitch}] [expr {$y0 - $w / 2.0}] $yt
            }
        }
    } else {
        tap p [expr {$xfirst - $l / 2.0}] [expr {$xlast + $l / 2.0}] $yt
    }
    via1 [expr {$xlast + $l / 2.0 - 0.4}] $yt

    # tracks and risers
    set levels {}
    dict for {net offset} $sd { dict lappend levels $net [expr {$y0 + $offset}] }
    if {$gtop ne ""} { dict lappend levels $gtop [expr {$y0 + $gc}] }
    if {$gbot ne ""} { dict lappend levels $gbot [expr {$y0 - $gc}] }
    dict lappend levels $well $yt
    set k 0
    dict for {net ys} $levels {
        if {$below} {
            set xriser [expr {$x0 - 0.8 - $k}]
            foreach y $ys { track $y [expr {$xriser - 0.2}] $xend }
        } else {
            set xriser [expr {$xend + 0.8 + $k}]
            foreach y $ys { track $y $x0 [expr {$xriser + 0.2}] }
        }
        riser $net $xriser $ys
        incr k
    }
    return [expr {$xend + 0.8 + $k + 1.5}]
}

# PLACEMENT
# Run twice, first dry to plan the bus, then to draw
set bus [dict create]
foreach net {VSS VDD IB INP INN CLK COMP_EN COMP EN ACTIVE ACTIVE_B ENM CLKB CLKI CIM NREF PTAIL QTAIL
        OP ON VO VD LTAIL DP DN LP LN SB RB Q QB QM QBM1 QBM2} { dict set bus $net 0.0 }
set ybase 0.0
foreach dry {1 0} {
    set reach [dict create]
    set ptop 0
    set nbottom 0
    load stavra_comparator
    box values 0 0 0 0

    # ENABLE, CLOCK GATING AND REFERENCE SWITCHES
    # PMOS and NMOS alternate 2.4 um apart, so their risers never share a column
    set x0 3.0
    set x $x0
    foreach {pmos nmos} {
        {comp_p1 ACTIVE_B VDD COMP_EN} {comp_n1 ACTIVE_B ENM COMP_EN}
        {comp_p1 VDD ACTIVE_B EN} {comp_n1 ENM VSS EN}
        {comp_p1 ACTIVE VDD ACTIVE_B} {comp_n05 ACTIVE VSS ACTIVE_B}
        {comp_p1 CLKB VDD CLK} {comp_n05 CLKB VSS CLK}
        {comp_p1 CLKI VDD CLKB} {comp_n1 CLKI CIM CLKB}
        {comp_p1 VDD CLKI ACTIVE} {comp_n1 CIM VSS ACTIVE}
        {comp_pup NREF VDD ACTIVE} {comp_nsw IB NREF ACTIVE}
    } {
        small [lindex $pmos 0] $x {*}[lrange $pmos 1 end]
        small [lindex $nmos 0] [expr {$x + 2.4}] {*}[lrange $nmos 1 end]
        set x [expr {$x + 4.8}]
    }

    # SR LATCH AND OUTPUT DRIVER
    foreach {pmos nmos} {
        {comp_p1 Q VDD SB} {comp_n1 Q QM SB}
        {comp_p1 VDD Q QB} {comp_n1 QM VSS QB}
        {comp_p1 QB VDD RB} {comp_n15 QB QBM1 RB}
        {comp_p1 VDD QB Q} {comp_n15 QBM1 QBM2 Q}
        {comp_p1 QB VDD ACTIVE} {comp_n15 QBM2 VSS ACTIVE}
        {comp_p2 COMP VDD QB} {comp_n1 COMP VSS QB}
    } {
        small [lindex $pmos 0] $x {*}[lrange $pmos 1 end]
        small [lindex $nmos 0] [expr {$x + 2.4}] {*}[lrange $nmos 1 end]
        set x [expr {$x + 4.8}]
    }

    # LATCH
    # Mirrored about the tail XLT: PMOS  SP LPP LIP LT LIN LPN RP,
    # NMOS  SN RDPS RLPS LNP | LNN RLNS RDNS RN, each with its partner's nets swapped end for end.
    set xaxis [expr {$x + 2.4 + 3 * 4.8}]
    set column 0
    foreach device {
        {comp_p1 SB VDD LP} {comp_p1 LP DP LN} {comp_pin DP LTAIL VD} {comp_p1 VDD LTAIL CLKI}
        {comp_pin LTAIL DN VO} {comp_p1 DN LN LP} {comp_p1 VDD RB LN}
    } {
        small [lindex $device 0] [expr {$x + 2.4 + $column * 4.8}] {*}[lrange $device 1 end]
        incr column
    }
    set column 0
    foreach device {
        {comp_n05 SB VSS LP} {comp_n042 DP VSS CLKI} {comp_n042 LP VSS CLKI} {comp_n05 LP VSS LN}
        {comp_n05 VSS LN LP} {comp_n042 VSS LN CLKI} {comp_n042 VSS DN CLKI} {comp_n05 VSS RB LN}
    } {
        small [lindex $device 0] [expr {$x + $column * 4.8}] {*}[lrange $device 1 end]
        incr column
    }
    # VO reaches as far left as VD does, so the two latch inputs carry the same track
    dict lappend reach VO [expr {2 * $xaxis - ($x + 2.4 + 2 * 4.8)}]
    set x [expr {$x + 8 * 4.8}]
    small_taps [expr {$x0 - 1.4}] [expr {$x - 1.4}]
    set x [expr {$x + 2.0}]

    # SECOND STAGE
    # XQIP (A) and XQIN (B) side by side in their own n-well on QTAIL, loads XQLD and XQLO under
    # them in the same order
    set xs $x
    set d {QTAIL QTAIL ""}
    set units [list $d {QTAIL VO OP} {QTAIL VD ON} $d]
    set x [mos_row comp_p84 p 8 4 $xs $units {QTAIL -2.0 VO 0.0 VD 2.0} OP ON QTAIL]
    set d {VSS VSS ""}
    set units [list $d {VSS VD VD} {VSS VO VD} $d]
    mos_row comp_n28 n 2 8 [expr {$xs + 3.0}] $units {VSS -0.55 VD 0.0 VO 0.55} VD "" VSS 1

    # TAIL AND REFERENCE ROW
    # Under the preamplifier pair, in the order D T Q T R T Q T D: reference XPREF (R) in the
    # middle, preamplifier tail (T) and second-stage tail (Q) units around it
    set d {VDD VDD ""}
    set t {VDD PTAIL NREF}
    set q {VDD QTAIL NREF}
    set r {VDD NREF NREF}
    set units [list $d $t $q $t $r $t $q $t $d]
    mos_row comp_p24 p 2 4 [expr {$xs + 3.0 + 4 * 9.2 + 6.0}] $units {VDD -0.81 PTAIL -0.27 QTAIL 0.27 NREF 0.81} NREF "" VDD 1

    # PREAMPLIFIER PAIR
    # A (INP, OP) and B (INN, ON) in the order A B B A B A A B, own n-well on PTAIL. A well tap
    # column between every two units keeps the 30 um tall units within the latch-up distance.
    set d {PTAIL PTAIL ""}
    set a {PTAIL OP INP}
    set b {PTAIL ON INN}
    set units [list $d $a $b $b $a $b $a $a $b $d]
    set x [mos_row comp_p304 p 30 4 [expr {$x + 1.0}] $units {PTAIL -6.0 OP 0.0 ON 6.0} INP INN PTAIL 0 1]

    # LOAD RESISTORS
    # 22 units from one generator call, 0.83 um apart, dummies at both ends. XRLP units (A) and
    # XRLN units (B) in the order D (AB)x5 (BA)x5 D, each string joined end to end in position
    # order on alternate ends, so both strings end at the top.
    set pitch 0.83
    set length 45.0
    set xr0 [expr {$x + 1.0}]
    set yc [expr {$ybase + 2.55 + $length / 2.0}]
    set head [expr {$length / 2.0}]
    place comp_r45 [expr {$xr0 + 10.5 * $pitch}] $yc
    set order [split "D[string repeat AB 5][string repeat BA 5]D" ""]
    set positions [dict create A {} B {} D {}]
    set k 0
    foreach kind $order {
        dict lappend positions $kind [expr {$xr0 + $k * $pitch}]
        incr k
    }
    set xrend [expr {$xr0 + 21 * $pitch + 1.0}]

    set low(A) [expr {$yc - $head - 1.6}]
    set low(B) [expr {$yc - $head - 0.8}]
    set high(A) [expr {$yc + $head + 0.4}]
    set high(B) [expr {$yc + $head + 1.1}]
    set yOP [expr {$yc + $head + 1.8}]
    set yON [expr {$yc + $head + 2.5}]
    set yEND [expr {$yc + $head + 3.2}]

    foreach kind {A B} {
        set xs [dict get $positions $kind]
        for {set i 0} {$i < [llength $xs] - 1} {incr i} {
            set xa [lindex $xs $i]
            set xb [lindex $xs [expr {$i + 1}]]
            if {$i % 2 == 0} { set y $low($kind) } else { set y $high($kind) }
            via1 $xa $y
            via1 $xb $y
            track $y [expr {$xa - 0.2}] [expr {$xb + 0.2}]
        }
    }

    # string ends, OP and ON at the first unit of each string and VSS at the last
    set a1 [lindex [dict get $positions A] 0]
    set a10 [lindex [dict get $positions A] end]
    set b1 [lindex [dict get $positions B] 0]
    set b10 [lindex [dict get $positions B] end]
    rect m1 [expr {$b1 - 0.15}] [expr {$yc + $head + 1.5}] [expr {$b1 + 0.15}] [expr {$yON + 0.25}]
    foreach xe [list $a10 $b10] {
        rect m1 [expr {$xe - 0.15}] [expr {$yc + $head + 1.5}] [expr {$xe + 0.15}] [expr {$yEND + 0.25}]
    }
    via1 $a1 $yOP
    via1 $b1 $yON
    via1 $a10 $yEND
    via1 $b10 $yEND
    set k 0
    foreach {net y xe} [list OP $yOP $a1 ON $yON $b1 VSS $yEND $b10] {
        set xriser [expr {$xrend + 0.8 + $k}]
        track $y [expr {$xe - 0.2}] [expr {$xriser + 0.2}]
        riser $net $xriser [list $y]
        incr k
    }

    # dummies strapped over their body and down to the substrate tap
    set yvss [dict get $bus VSS]
    foreach xe [dict get $positions D] {
        rect m1 [expr {$xe - 0.125}] [expr {$yvss + 0.2}] [expr {$xe + 0.125}] [expr {$yc + $head + 2.05}]
    }
    set xmax [expr {$xrend + 0.8 + $k + 1.5}]
    if {$dry} pack_bus
}

# BUS TRACKS AND SUBSTRATE TAP
# Each track spans only its risers
dict for {net y} $bus {
    set xs [dict get $reach $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    if {$net eq "VSS"} {
        rect m2 0 [expr {$y - 0.5}] $xmax [expr {$y + 0.5}]
    } else {
        rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    }
}
set y [dict get $bus VSS]
rect psd 0.5 [expr {$y - 0.45}] [expr {$xmax - 0.5}] [expr {$y + 0.45}]
rect psc 0.62 [expr {$y - 0.33}] [expr {$xmax - 0.62}] [expr {$y + 0.33}]
rect li 0.52 [expr {$y - 0.33}] [expr {$xmax - 0.52}] [expr {$y + 0.33}]
box values 0.7um [expr {$y - 0.27}]um [expr {$xmax - 0.7}]um [expr {$y + 0.27}]um
sky130::mcon_draw
# The via row stops short of the VSS port label, which Magic would otherwise move onto via1
set xlabel [tcl::mathfunc::min {*}[dict get $reach VSS]]
box values 0.8um [expr {$y - 0.3}]um [expr {$xlabel - 0.6}]um [expr {$y + 0.3}]um
sky130::via1_draw
box values [expr {$xlabel + 0.6}]um [expr {$y - 0.3}]um [expr {$xmax - 0.8}]um [expr {$y + 0.3}]um
sky130::via1_draw

# PORTS
set index 1
foreach net {VDD VSS IB INP INN CLK COMP_EN COMP EN} {
    set y [dict get $bus $net]
    set x1 [tcl::mathfunc::min {*}[dict get $reach $net]]
    box values [expr {$x1 - 0.2}]um [expr {$y - 0.15}]um [expr {$x1 + 0.2}]um [expr {$y + 0.15}]um
    label $net c m2
    port make $index
    incr index
}

# OUTPUT
file mkdir build/gds
gds write build/gds/stavra_comparator.gds
file mkdir build/lef
select top cell
lef write build/lef/stavra_comparator.lef
quit -noprompt
