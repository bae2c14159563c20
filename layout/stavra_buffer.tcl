# HELPERS

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc around {x y half} {
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
}

proc via1 {x y} { around $x $y 0.13; sky130::via1_draw }
proc via2 {x y} { around $x $y 0.16; sky130::via2_draw }
proc via3 {x y} { around $x $y 0.16; sky130::via3_draw }

proc track {y x1 x2} { rect m2 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}] }
proc column {x y1 y2} { rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2 }

proc place {cell x y} {
    load stavra_buffer
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# One generated cell for each device size, drawn once
proc device {model w l} {
    set cell [string map {. p} "buffer_${model}_${w}_$l"]
    if {![info exists ::drawn($cell)]} {
        load $cell
        box values 0 0 0 0
        set generator sky130_fd_pr__$model
        sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] [list w $w l $l guard 0 topc 0 botc 1]]
        set ::drawn($cell) 1
    }
    return $cell
}

proc resistor_cell {width l n} {
    set cell [string map {. p} "buffer_res_${width}_${l}_$n"]
    load $cell
    box values 0 0 0 0
    set generator sky130_fd_pr__res_high_po_$width
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] [list w [string map {p .} [string trimleft $width 0]] l $l nx $n guard 0]]
    return $cell
}

proc mim_cell {w l} {
    set cell [string map {. p} "buffer_mim_${w}_$l"]
    if {![info exists ::drawn($cell)]} {
        load $cell
        box values 0 0 0 0
        sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
        set ::drawn($cell) 1
    }
    return $cell
}

# Substrate or well tap strip with its first metal
proc tap {kind x1 x2 y} {
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $cont [expr {$x1 + 0.12}] [expr {$y - 0.13}] [expr {$x2 - 0.12}] [expr {$y + 0.13}]
    rect li [expr {$x1 + 0.02}] [expr {$y - 0.13}] [expr {$x2 - 0.02}] [expr {$y + 0.13}]
    box values [um [expr {$x1 + 0.2}]] [um [expr {$y - 0.085}]] [um [expr {$x2 - 0.2}]] [um [expr {$y + 0.085}]]
    sky130::mcon_draw
    rect m1 [expr {$x1 + 0.14}] [expr {$y - 0.2}] [expr {$x2 - 0.14}] [expr {$y + 0.2}]
}

# RISERS
# Third-metal columns join the local tracks of a net to its bus track. Every column and MIM
# plate is kept in a list, so that a new column can be moved clear of the others.

set blocked {}
set pitch 0.6            ;# local tracks of a row

proc clear {x y1 y2} {
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    foreach r $::blocked {
        lassign $r a b c d
        if {$x + 0.6 > $a && $x - 0.6 < $c && $y2 + 0.5 > $b && $y1 - 0.5 < $d} { return 0 }
    }
    return 1
}

proc free {x y1 y2} {
    while {![clear $x $y1 $y2]} { set x [expr {$x + 0.8}] }
    return $x
}

proc block {x1 y1 x2 y2} { lappend ::blocked [list $x1 $y1 $x2 $y2] }

# Column at x through the levels ys, down or up to the bus track of a global net. The ends
# are further levels without a second-metal via.
proc riser {net x ys {ends {}}} {
    if {[dict exists $::bus $net]} {
        lappend ys [dict get $::bus $net]
        dict lappend ::reach $net $x
    }
    set low [tcl::mathfunc::min {*}$ys {*}$ends]
    set high [tcl::mathfunc::max {*}$ys {*}$ends]
    rect m3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    block [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    foreach y $ys { via2 $x $y }
}

proc reach_of {net} {
    if {[dict exists $::bus $net]} { return [dict get $::bus $net] }
    return {}
}

# MOS ROW
# Every device has its gate contact at the bottom. Gates run down in first metal to one
# second-metal track a gate net under the row, sources and drains run up to one track a net
# over the row, and the tap net straight up to the tap strip. A dummy {DUMMY model w l} has all
# its terminals on the tap net. Each net leaves the row on a riser at its right end, down to
# the bus unless it is in the list shared. A later row of the same stack extends the riser of a
# net instead of adding one.

proc mos_row {kind tapnet x0 ybase devices} {
    set gates {}
    set nets {}
    set wmax 0
    foreach d $devices {
        lassign $d name model w l dn gn sn
        set wmax [expr {max($wmax, $w)}]
        if {$name eq "DUMMY"} continue
        if {$gn ni $gates} { lappend gates $gn }
        foreach net [list $dn $sn] { if {$net ne $tapnet && $net ni $nets} { lappend nets $net } }
    }
    if {$kind eq "p"} { set gco 0.32; set off 0.18 } else { set gco 0.275; set off 0.155 }

    set ygate [dict create]
    set k 0
    foreach net $gates { dict set ygate $net [expr {$ybase + 0.4 + $::pitch * $k}]; incr k }
    set ypad [expr {$ybase + 0.4 + $::pitch * ($k - 1) + 0.75}]
    set ydiff [expr {$ypad + $gco}]
    set ysd [dict create]
    set k 0
    foreach net $nets { dict set ysd $net [expr {$ydiff + $wmax + 0.7 + $::pitch * $k}]; incr k }
    set ytap [expr {$ydiff + $wmax + 0.7 + $::pitch * ($k - 1) + 0.9}]

    # devices
    set x $x0
    set lprev 0
    set first ""
    set xs [dict create]
    foreach d $devices {
        lassign $d name model w l dn gn sn
        if {$first eq ""} {
            set first $x0
            set xc [expr {$x0 + $l / 2.0 + 0.6}]
        } else {
            set xc [expr {$x + $lprev / 2.0 + $l / 2.0 + 1.3}]
        }
        set x $xc
        set lprev $l
        place [device $model $w $l] $xc [expr {$ydiff + $w / 2.0 - $off}]
        set xsrc [expr {$xc - $l / 2.0 - 0.145}]
        set xdrn [expr {$xc + $l / 2.0 + 0.145}]
        set ytop [expr {$ydiff + $w - 0.1}]
        if {$name eq "DUMMY"} {
            if {$kind eq "p" && $wmax > 6} {
                column $xsrc [expr {$ypad - 0.85}] $ytap
                around $xsrc [expr {$ypad - 0.75}] 0.085
                sky130::mcon_draw
            } else {
                column $xsrc [expr {$ypad - 0.115}] $ytap
            }
            column $xdrn $ytop $ytap
            rect m1 [expr {$xsrc - 0.115}] [expr {$ypad - 0.115}] $xc [expr {$ypad + 0.115}]
            continue
        }
        foreach {xt net} [list $xsrc $sn $xdrn $dn] {
            if {$net eq $tapnet} {
                column $xt $ytop $ytap
            } else {
                set y [dict get $ysd $net]
                column $xt $ytop [expr {$y + 0.1}]
                via1 $xt $y
                dict lappend xs $net $xt
            }
        }
        set y [dict get $ygate $gn]
        rect m1 [expr {$xc - 0.13}] [expr {$y - 0.1}] [expr {$xc + 0.13}] $ypad
        via1 $xc $y
        dict lappend xs $gn $xc
    }
    set xend [expr {$x + $lprev / 2.0 + 0.6}]

    # well and tap
    if {$kind eq "p"} {
        rect nwell [expr {$first - 0.2}] [expr {$ypad - 0.4}] [expr {$xend + 0.2}] [expr {$ytap + 0.55}]
        tap n [expr {$first + 0.2}] [expr {$xend - 0.2}] $ytap

        # Tall rows get a second strip under the gate contacts, which the gate lines cross. It
        # is joined to the upper strip through the dummies only.
        if {$wmax > 6} {
            set yb [expr {$ypad - 0.75}]
            rect nsd [expr {$first + 0.2}] [expr {$yb - 0.3}] [expr {$xend - 0.2}] [expr {$yb + 0.3}]
            rect nsc [expr {$first + 0.32}] [expr {$yb - 0.085}] [expr {$xend - 0.32}] [expr {$yb + 0.085}]
            rect li [expr {$first + 0.22}] [expr {$yb - 0.085}] [expr {$xend - 0.22}] [expr {$yb + 0.085}]
            rect nwell [expr {$first - 0.2}] [expr {$yb - 0.5}] [expr {$xend + 0.2}] [expr {$ypad - 0.4}]
        }
    } else {
        tap p [expr {$first + 0.2}] [expr {$xend - 0.2}] $ytap
    }
    via1 [expr {$xend - 0.6}] $ytap
    dict lappend xs $tapnet [expr {$xend - 0.6}]

    # tracks and risers
    set levels {}
    dict for {net y} $ygate { dict lappend levels $net $y }
    dict for {net y} $ysd { dict lappend levels $net $y }
    dict lappend levels $tapnet $ytap
    set xr [expr {$xend + 1.0}]
    dict for {net ys} $levels {
        set x1 [expr {[tcl::mathfunc::min {*}[dict get $xs $net]] - 0.2}]
        if {[dict exists $::links $net]} {
            lassign [dict get $::links $net] xl yl
            if {![clear $xl [expr {$yl + 0.8}] [tcl::mathfunc::max {*}$ys]]} { error "link of $net blocked" }
            set x1 [expr {min($x1, $xl - 0.2)}]
            set x2 [expr {max($xl, [tcl::mathfunc::max {*}[dict get $xs $net]]) + 0.2}]
            foreach y $ys { track $y $x1 $x2 }
            riser $net $xl [concat $ys $yl]
            dict set ::links $net [list $xl [tcl::mathfunc::max {*}$ys]]
            continue
        }
        if {![dict exists $::bus $net] && $net ni $::shared && [llength $ys] == 1} {
            track [lindex $ys 0] $x1 [expr {[tcl::mathfunc::max {*}[dict get $xs $net]] + 0.2}]
            continue
        }
        set all [concat $ys [reach_of $net]]
        set xr [free $xr [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]]
        foreach y $ys { track $y $x1 [expr {$xr + 0.2}] }
        riser $net $xr $ys
        if {[dict exists $::bus $net] || $net in $::shared} {
            dict set ::links $net [list $xr [tcl::mathfunc::max {*}$ys]]
        }
        set xr [expr {$xr + ($net in $::shared ? 1.6 : 0.8)}]
    }
    set ::right [expr {max($::right, $xr)}]
    return [expr {$ytap + 0.55}]
}

proc row_width {devices} {
    set width 1.2
    foreach d $devices { set width [expr {$width + [lindex $d 3] + 1.3}] }
    return [expr {$width - 1.3}]
}

# MIM CAPACITOR
# Top plate to a riser on its left through fourth metal, bottom plate (third metal) straight to
# the bus. A chained capacitor instead joins both plates to those of the one below it, 2 um away.
proc mim {w l x y top bottom {chain 0}} {
    place [mim_cell $w $l] $x $y
    set left [expr {$x - $w / 2.0 - 0.93}]
    set right [expr {$x + $w / 2.0 + 0.93}]
    set y1 [expr {$y - $l / 2.0 - 0.2}]
    set y2 [expr {$y + $l / 2.0 + 0.2}]
    if {$chain} {
        rect m3 [expr {$x - 2.0}] [expr {$y1 - 2.0}] [expr {$x + 2.0}] $y1
        rect m4 [expr {$x - 2.0}] [expr {$y1 - 2.6}] [expr {$x + 2.0}] [expr {$y1 + 0.6}]
        block [expr {$left - 0.9}] [expr {$y1 - 0.9}] [expr {$right + 0.9}] [expr {$y2 + 0.9}]
        return $right
    }
    set bus_top [dict get $::bus $top]
    set xr [free [expr {$left - 1.6}] $y $bus_top]
    if {$xr > $left - 1.6} { error "no room left of the MIM at $x $y" }
    rect m4 [expr {$xr - 0.2}] [expr {$y - 0.3}] [expr {$x - $w / 2.0}] [expr {$y + 0.3}]
    via3 $xr $y
    riser $top $xr {} [list $y]
    set bus_bottom [dict get $::bus $bottom]
    if {$bus_bottom < $y} { set yedge $y1; set ystart [expr {$y1 - 0.6}] } else { set yedge $y2; set ystart [expr {$y2 + 0.6}] }
    set xb [free $x $ystart $bus_bottom]
    if {$xb > $right - 1.0} { error "no room under the plate of the MIM at $x $y" }
    riser $bottom $xb {} [list $yedge]
    block [expr {$left - 0.9}] [expr {$y1 - 0.9}] [expr {$right + 0.9}] [expr {$y2 + 0.9}]
    return $right
}

# RESISTOR STRING
# One generated array with a dummy at each end, strapped over its body and onto the end of the
# string so that no node floats in simulation. The units are joined in series at the bottom and
# the top in turn. Each named node leaves from the top on a second-metal stub of its own level
# and a riser. Nodes are {unit net}, where unit -1 is the top of the first unit and unit k the
# top join after unit k.
proc resistors {width l pitch x0 ymid n nodes} {
    set cell [resistor_cell $width $l [expr {$n + 2}]]
    place $cell [expr {$x0 + ($n + 1) * $pitch / 2.0}] $ymid
    if {$width eq "0p35"} { set half 0.125 } else { set half 0.295 }
    set top1 [expr {$ymid + $l / 2.0 + 1.6}]
    set top2 [expr {$ymid + $l / 2.0 + 2.05}]
    set bottom1 [expr {$ymid - $l / 2.0 - 2.05}]
    set bottom2 [expr {$ymid - $l / 2.0 - 1.6}]
    for {set j 0} {$j < $n - 1} {incr j} {
        set xa [expr {$x0 + ($j + 1) * $pitch - $half}]
        set xb [expr {$x0 + ($j + 2) * $pitch + $half}]
        if {$j % 2 == 0} { rect m1 $xa $bottom1 $xb $bottom2 } else { rect m1 $xa $top1 $xb $top2 }
    }
    foreach {k inner} [list 0 1 [expr {$n + 1}] $n] {
        set xd [expr {$x0 + $k * $pitch}]
        set xu [expr {$x0 + $inner * $pitch}]
        rect m1 [expr {$xd - $half}] $bottom1 [expr {$xd + $half}] $top2
        rect m1 [expr {min($xd, $xu) - $half}] $top1 [expr {max($xd, $xu) + $half}] $top2
    }
    set level 0
    foreach node $nodes {
        set yt [expr {$top2 + 0.5 + 0.6 * $level}]
        incr level
        lassign $node unit net
        if {$unit < 0} {
            set xt [expr {$x0 + $pitch}]
        } elseif {$unit == $n - 1} {
            set xt [expr {$x0 + $n * $pitch}]
        } else {
            set xt [expr {$x0 + ($unit + 1.5) * $pitch}]
        }
        column $xt $top1 [expr {$yt + 0.1}]
        via1 $xt $yt
        set xr [free $xt $yt [dict get $::bus $net]]
        track $yt [expr {$xt - 0.2}] [expr {$xr + 0.2}]
        riser $net $xr [list $yt]
    }
    return [expr {$x0 + ($n + 1) * $pitch + 1.5}]
}

load stavra_buffer
box values 0 0 0 0
set right 0

# BUS
# One second-metal track a net between the devices above and the resistors and capacitors
# below. Nets that reach down sit low on the bus, and VDD_OK has an empty track (-) on each side.
set nets {VSS VDD TAP XD X1 NABR NAB SN TAIL SP IB PCAS NBIAS NCAS HOLD MEM DB D1 OUT FR SINKS FL
    INN INP ML - VDD_OK - VX EN RAMP RAMP_B STOP HOLD_B HOLD_D DET EN_B}
set bus [dict create]
set k 0
foreach net $nets {
    if {$net ne "-"} { dict set bus $net [expr {0.7 * $k}] }
    incr k
}
set reach [dict create]

# The comparator's nodes carry a fraction of a microampere, so they stay off the bus and run
# straight from an NMOS row of the monitor to the PMOS row above
set shared {MB CA CB NOK RVB RVS RVD}
set links [dict create]
set ytop [expr {0.7 * ($k - 1) + 1.8}]

# COMPENSATION CAPACITORS
# XCC1 to XCC4 as two columns of two with their plates joined, left of the amplifier. XCAB sits
# on the amplifier's other side.
set ymim [expr {$ytop + 16.0}]
set x 18.0
mim 30 30 $x $ymim FR OUT
mim 30 30 $x [expr {$ymim + 32.4}] FR OUT 1
set x [expr {$x + 36.0}]
mim 30 30 $x $ymim FR OUT
mim 30 30 $x [expr {$ymim + 32.4}] FR OUT 1
set xa [expr {$x + 17.5}]

# AMPLIFIER
# Rows upwards from the bus: folded sinks, output sinks and NMOS cascodes, load mirror with
# its cascodes and the output device, input pair, current mirrors from IB.
set u {nfet_01v8 4 4}
set d [list DUMMY {*}$u]
set b [list XNB {*}$u NBIAS NBIAS VSS]
set p [list XNP {*}$u PCAS NBIAS VSS]
set l [list XNL {*}$u FL NBIAS SINKS]
set r [list XNR {*}$u FR NBIAS SINKS]
set y [mos_row n VSS $xa $ytop [list $d $b $l $r $r $l $l $r $r $l $p $d]]

set o {XNO nfet_01v8 8 1 OUT NAB VSS}
set c {DUMMY nfet_01v8 4 1}
set s {XNSS nfet_01v8 4 0.5 SINKS VDD_OK VSS}
set row [list {DUMMY nfet_01v8 8 1} $o $o $o $o $o $o {DUMMY nfet_01v8 8 1} \
    {XNAR nfet_01v8 2 1 NABR NABR VSS} {XNAC nfet_01v8 0.42 0.5 NAB RAMP_B NABR} \
    {XNH nfet_01v8 2 0.5 OUT HOLD_B VSS} {XNPD nfet_01v8 2 0.5 OUT STOP VSS} \
    {XNC nfet_01v8 0.42 8 NCAS NCAS VSS} $c {XNCL nfet_01v8 4 1 ML NCAS FL} \
    {XNCR nfet_01v8 4 1 X1 NCAS FR} $c $s $s $s $s]
set y [mos_row n VSS $xa [expr {$y + 1.5}] $row]

set m {pfet_01v8_lvt 8 2}
set c {pfet_01v8_lvt 8 1}
set row [list [list DUMMY {*}$m] [list XPLL {*}$m PL ML VDD] [list XPLR {*}$m PR ML VDD] \
    [list XPLR {*}$m PR ML VDD] [list XPLL {*}$m PL ML VDD] [list DUMMY {*}$m] \
    [list DUMMY {*}$c] [list XPCL {*}$c ML PCAS PL] [list XPCR {*}$c X1 PCAS PR] \
    [list XPCR {*}$c X1 PCAS PR] [list XPCL {*}$c ML PCAS PL] [list DUMMY {*}$c] \
    [list XPO {*}$c OUT X1 VDD] [list XPO {*}$c OUT X1 VDD] \
    {XPH pfet_01v8 1 0.5 X1 HOLD_D VDD} {XPPD pfet_01v8 1 0.5 X1 VDD_OK VDD}]
set y [mos_row p VDD $xa [expr {$y + 1.5}] $row]

# Input pair in its own well on TAIL, XPIN (a), XPIP (b) and XPSI (c) as four units each
set u {pfet_01v8_lvt 10 1}
set d [list DUMMY {*}$u]
set a [list XPIN {*}$u FL INN SN]
set b [list XPIP {*}$u FR INP SP]
set c [list XPSI {*}$u FR RAMP SP]
set y [mos_row p TAIL $xa [expr {$y + 1.5}] [list $d $a $b $c $c $b $a $a $b $c $c $b $a $d]]

set u {pfet_01v8_lvt 2 4}
set d [list DUMMY {*}$u]
set t [list XPT {*}$u TAILS IB VDD]
set row [list $d $t $t [list XPB1 {*}$u NBIAS IB VDD] [list XPREF {*}$u IB IB VDD] \
    [list XPB2 {*}$u NCAS IB VDD] $t $t $d {XPP pfet_01v8_lvt 2 3 PCAS PCAS VDD} \
    {XPTS pfet_01v8_lvt 4 0.5 TAIL STOP TAILS}]
set y [mos_row p VDD $xa [expr {$y + 1.5}] $row]
set x [expr {$right + 1.6 + 1.0 + 20.93}]
set x [mim 40 40 $x [expr {$ytop + 21.0}] NAB OUT]

# SUPPLY MONITOR, HOLD AND SOFT START
set x0 [expr {$x + 2.5}]
set links [dict create]

# MONITOR
# The comparator and the output gate sit in two short rows of their own at the bottom left,
# with wider tracks and no riser of another row crossing them, because their nodes carry a
# fraction of a microampere and every femtofarad of wire delays VDD_OK. The bias, reference check and delay rows go
# above them. Each NMOS row is aligned to the right end of the PMOS row above it.
set pitch 0.9
set u {nfet_01v8 2 2}
set lower [list {XMTL nfet_01v8 1.68 4 CS MB VSS} {XMOF nfet_01v8 0.42 0.5 VDD_OK EN_B VSS} \
    {XMOE nfet_01v8 0.42 0.5 VDD_OK RVD VSS} {XMOK nfet_01v8 1 2 VSS VDD_OK VSS} \
    {XSTN nfet_01v8 0.5 0.15 STOP VDD_OK VSS} {XMN2 nfet_01v8 1.68 8 NOK MB VSS} \
    {XMOD nfet_01v8 0.42 0.5 VDD_OK NOK VSS} {XMCB nfet_01v8 0.42 0.5 VSS CB VSS} \
    [list DUMMY {*}$u] [list XMCT {*}$u CA TAP CS] [list XMCX {*}$u CB VX CS] [list DUMMY {*}$u]]
set upper {{XMOS pfet_01v8_lvt 1.68 8 PO1 IB VDD} {XMOC pfet_01v8 0.42 0.5 VDD_OK EN_B PO3}
    {XMOB pfet_01v8 0.42 0.5 PO3 RVD PO2} {XSTP pfet_01v8 1 0.35 STOP VDD_OK VDD}
    {XMOA pfet_01v8 0.42 0.5 PO2 NOK PO1} {XMP2 pfet_01v8_lvt 0.42 2 NOK CB VDD}
    {XMLA pfet_01v8_lvt 0.42 2 CA CA VDD} {XMLB pfet_01v8_lvt 0.42 2 CB CA VDD}}
set xp [expr {$x0 + [row_width $lower] - [row_width $upper]}]
set y [mos_row n VSS $x0 $ytop $lower]
set ytap_c [expr {$y - 0.55}]
set ycap [expr {$y + 1.5}]
set y [mos_row p VDD $xp $ycap $upper]
set pitch 0.6

set lower {{XMNB nfet_01v8 0.42 8 MB MB VSS} {XMDE nfet_01v8 0.42 0.5 DB EN VSS}
    {XMNH nfet_01v8 0.42 0.5 D1 STOP DB} {XMNR nfet_01v8 0.42 4 RVB VX VSS}
    {XMQN nfet_01v8 0.42 0.5 RVS RVB VSS} {XMDN nfet_01v8 0.42 2 RVD RVS VSS}}
set upper {{XMQS pfet_01v8_lvt 0.42 16 RQ0 IB VDD} {XMQT pfet_01v8_lvt 0.42 16 RQ1 IB RQ0}
    {XMPB pfet_01v8_lvt 0.42 16 MB IB VDD} {XMPR pfet_01v8_lvt 0.42 16 RVB IB VDD}
    {XMRC pfet_01v8 1 1 VDD RVB VDD} {XMQP pfet_01v8 0.42 0.5 RVS RVB RQ1}
    {XMDP pfet_01v8 0.42 2 RVD RVS VDD}}
set xn [expr {$x0 + [row_width $upper] - [row_width $lower]}]
set ybase [expr {$y + 1.5}]
set y [mos_row n VSS $xn $ybase $lower]
set ytap_n [expr {$y - 0.55}]
set y [mos_row p VDD $x0 [expr {$y + 1.5}] $upper]

# XCQ left of the comparator's PMOS row. Its bottom plate goes down to the substrate tap strip
# of the NMOS row, its top plate up to the top of the link of RVS in fourth metal.
set xq [expr {$x0 + 5.0}]
set yq [expr {$ycap + 4.0}]
place [mim_cell 6 6] $xq $yq
rect m3 [expr {$xq + 2.3}] [expr {$ytap_c - 0.2}] [expr {$xq + 2.7}] [expr {$yq - 3.0}]
via2 [expr {$xq + 2.5}] $ytap_c
via1 [expr {$xq + 2.5}] $ytap_c
lassign [dict get $links RVS] xl yl
rect m4 [expr {$xq - 1.5}] [expr {$yq + 2.0}] [expr {$xq - 0.5}] [expr {$yl + 0.3}]
rect m4 [expr {$xq - 1.5}] [expr {$yl - 0.3}] [expr {$xl + 0.2}] [expr {$yl + 0.3}]
via3 $xl $yl
block [expr {$xq - 4.9}] [expr {$ytap_c - 0.2}] [expr {$xq + 4.9}] [expr {$yq + 4.1}]

# HOLD AND SOFT START
set row {{XND1 nfet_01v8 0.6 20 DET VDD DETN} {XND2 nfet_01v8 0.6 20 DETN VDD VSS}
    {XNHD nfet_01v8 1 1 HOLD DET VSS} {XNHP nfet_01v8 1 1 HOLD STOP VSS}
    {XNI nfet_01v8 0.42 1 HOLD_B HOLD VSS} {XNJ nfet_01v8 0.5 0.15 HOLD_D HOLD_B VSS}
    {XNRC nfet_01v8 0.42 0.5 RAMP HOLD_B VSS} {XNK nfet_01v8 0.42 2 RAMP_B RAMP VSS}
    {XENN nfet_01v8 0.5 0.15 EN_B EN VSS}}
set y [mos_row n VSS $x0 [expr {$y + 1.5}] $row]

set row {{XPI pfet_01v8 0.42 1 HOLD_B HOLD VDD} {XPJ pfet_01v8 1 0.35 HOLD_D HOLD_B VDD}
    {XPK pfet_01v8 1 1 RAMP_B RAMP VDD} {XENP pfet_01v8 1 0.35 EN_B EN VDD}
    {XCR pfet_01v8 5 10 VDD RAMP VDD}
    {XCR pfet_01v8 5 10 VDD RAMP VDD}
    {XPAR pfet_01v8_lvt 2 16 NABR IB VDD}
    {XPS pfet_01v8_lvt 0.42 4 HOLD IB VDD} {XPRC pfet_01v8_lvt 0.42 4 RAMP IB VDD}}
set y [mos_row p VDD $x0 [expr {$y + 1.5}] $row]

# MEM is the well of the dip detector's two devices
set y [mos_row p MEM [expr {$x0 + 50.0}] [expr {$y + 1.5}] {{XPM pfet_01v8_lvt 0.42 1 VDD MEM MEM} {XPD pfet_01v8_lvt 0.42 4 DET VDD MEM}}]

# DECOUPLING AND HOLD CAPACITORS
# A row left of the resistors and one under them
proc mim_row {x ycap caps} {
    foreach {w top bottom} $caps {
        set x [expr {$x + 3.0 + $w / 2.0 + 0.93}]
        set y [expr {$ycap - $w / 2.0 - 0.2}]
        while {![clear [expr {$x - $w / 2.0 - 2.53}] $y [dict get $::bus $top]]} { set x [expr {$x + 0.8}] }
        set x [mim $w $w $x $y $top $bottom]
    }
    return $x
}
set ytopr -4.0
set xresistors [mim_row -2.0 [expr {$ytopr - 1.0}] {22 IB VDD 22 PCAS VDD 16 HOLD VSS}]
mim_row [expr {$xresistors - 3.0}] [expr {$ytopr - 66.25 - 4.1 - 2.0}] {22 MEM VSS 24 VDD TAP 16 TAP VSS 12 XD VDD
    22 NBIAS VSS 22 NCAS VSS}

# RESISTORS
# Under the bus, tops aligned. The monitor's string is 216 units of 66.25 um, eight to each
# 530 um resistor and four to each half unit, so every resistor keeps the same share of the
# end resistance and the ratio is exact.
proc resistor_block {width l pitch x n nodes} {
    set ymid [expr {$::ytopr - 2.05 - $l / 2.0}]
    return [resistors $width $l $pitch $x $ymid $n $nodes]
}
set x [expr {$xresistors + 1.0}]
set x [resistor_block 0p35 27.5 0.83 $x 4 {{-1 SN} {1 TAIL} {3 SP}}]
set x [resistor_block 0p69 40 1.17 $x 2 {{-1 X1} {1 XD}}]
set x [resistor_block 0p35 62.5 0.83 $x 32 {{-1 NABR} {31 NAB}}]
set x [resistor_block 0p35 66.25 0.83 $x 216 {{-1 DB} {3 D1} {127 TAP} {215 VDD}}]

# BUS TRACKS
set xmax 0
dict for {net y} $bus {
    if {![dict exists $reach $net]} { error "$net has no riser" }
    set xs [dict get $reach $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# PORTS
set index 1
foreach net {VDD VSS IB INP INN OUT VX EN VDD_OK} {
    set y [dict get $bus $net]
    set x1 [tcl::mathfunc::min {*}[dict get $reach $net]]
    box values [um [expr {$x1 - 0.2}]] [um [expr {$y - 0.15}]] [um [expr {$x1 + 0.2}]] [um [expr {$y + 0.15}]]
    label $net c m2
    port make $index
    incr index
}

# OUTPUT
file mkdir build/gds
gds write build/gds/stavra_buffer.gds
file mkdir build/lef
select top cell
lef write build/lef/stavra_buffer.lef
quit -noprompt
