# HELPERS

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc around {x y half} {
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
}

proc via1 {x y} { around $x $y 0.13; sky130::via1_draw }
proc via2 {x y} { around $x $y 0.16; sky130::via2_draw }

proc track {y x1 x2} { rect m2 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}] }

proc generate {cell device params} {
    load $cell
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]
}

proc place {cell x y} {
    load stavra_bias_source
    box values 0 0 0 0
    box position ${x}um ${y}um
    getcell $cell child 0 0
}

# Substrate or well tap strip with its first metal
proc tap {kind x1 x2 y} {
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $cont [expr {$x1 + 0.12}] [expr {$y - 0.13}] [expr {$x2 - 0.12}] [expr {$y + 0.13}]
    rect li [expr {$x1 + 0.02}] [expr {$y - 0.13}] [expr {$x2 - 0.02}] [expr {$y + 0.13}]
    box values [expr {$x1 + 0.2}]um [expr {$y - 0.085}]um [expr {$x2 - 0.2}]um [expr {$y + 0.085}]um
    sky130::mcon_draw
    rect m1 [expr {$x1 + 0.14}] [expr {$y - 0.2}] [expr {$x2 - 0.14}] [expr {$y + 0.2}]
}

# Riser from a bus track, or from the lowest local track, to every track of the net
proc riser {net x ys} {
    if {[dict exists $::bus $net]} {
        set bus [dict get $::bus $net]
        lappend ys $bus
        dict lappend ::reach $net $x
    }
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    rect m3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    foreach y $ys { via2 $x $y }
}

# UNIT CELLS
# Gate contact on top only, so that source and drain leave downwards in first metal.

set device [dict create]
proc unit {cell model kind w l} {
    generate $cell $model [list w $w l $l guard 0 topc 1 botc 0]
    dict set ::device $cell [list $kind $w $l]
}
unit bias_n44 sky130_fd_pr__nfet_01v8 n 4 4
unit bias_n21 sky130_fd_pr__nfet_01v8 n 2 1
unit bias_n41 sky130_fd_pr__nfet_01v8 n 4 1
unit bias_n0620 sky130_fd_pr__nfet_01v8 n 0.6 20
unit bias_n421 sky130_fd_pr__nfet_01v8 n 0.42 1
unit bias_n842 sky130_fd_pr__nfet_01v8 n 0.84 0.5
unit bias_n422 sky130_fd_pr__nfet_01v8 n 0.42 2
unit bias_n515 sky130_fd_pr__nfet_01v8 n 0.5 0.15
unit bias_n425 sky130_fd_pr__nfet_01v8 n 0.42 0.5
unit bias_nl1010 sky130_fd_pr__nfet_01v8_lvt n 10 10
unit bias_n2010 sky130_fd_pr__nfet_01v8 n 20 10
unit bias_p24 sky130_fd_pr__pfet_01v8_lvt p 2 4
unit bias_p21 sky130_fd_pr__pfet_01v8_lvt p 2 1
unit bias_p116 sky130_fd_pr__pfet_01v8_lvt p 1 16
unit bias_p1010 sky130_fd_pr__pfet_01v8_lvt p 10 10
unit bias_p421 sky130_fd_pr__pfet_01v8 p 0.42 1
unit bias_p4220 sky130_fd_pr__pfet_01v8 p 0.42 20
unit bias_p1035 sky130_fd_pr__pfet_01v8 p 1 0.35
unit bias_p4235 sky130_fd_pr__pfet_01v8 p 0.42 0.35
generate bias_rs sky130_fd_pr__res_high_po_0p69 {w 0.69 l 53 nx 6 guard 0}
generate bias_rf sky130_fd_pr__res_high_po_0p35 {w 0.35 l 75 nx 7 guard 0}

# ROWS
# A row is {kind taps units}, each unit {cell left right gate}. Source and drain nets
# get one second-metal track each under the row, gate nets one each above it, and a gate on
# the well's net goes straight to the tap strip, as dummies do.

# 1:4 pair D B B A B B D, A = XN1, B = XN2A to XN2D
set d [list bias_n44 VSS VSS VSS]
set a [list bias_n44 VSS N1 VGN]
set b [list bias_n44 NS N2 VGN]
set row(pair) [list n top [list $d $b $b $a $b $b $d]]

# NMOS cascodes D B A A B D, A = XNC1A and XNC1B, B = XNC2A and XNC2B
set d [list bias_n21 VSS VSS VSS]
set a [list bias_n21 N1 VGN VCN]
set b [list bias_n21 N2 VGP VCN]
set row(ncascode) [list n top [list $d $b $a $a $b $d]]

# output copies XO1 XO2 XSC XO3, and their cascodes above them
set row(outputs) [list n top [list \
    {bias_n44 VSS O1 VGN} {bias_n44 VSS O2 VGN} {bias_n44 VSS SC VGN} {bias_n44 VSS O3 VGN}]]
set row(ocascode) [list n top [list \
    {bias_n41 O1 IB_CORE VCN} {bias_n41 O2 IB_BUF VCN} {bias_n41 SC VSTART_OFF VCN} {bias_n41 O3 IB_COMP VCN}]]

# cascode bias XNBB XNBA XNB2B XNB2A
# The devices on VGP and VCP sit at the right end of their rows, next to the risers, so that
# these lines run only a short way over the substrate.
set row(nbias) [list n top [list \
    {bias_n0620 VSS NB VCN} {bias_n0620 NB VCN VCN} {bias_n0620 VSS NB2 VCN} {bias_n0620 NB2 VCP VCN}]]

# start-up and power-down NMOS: XOCN XOGN XENN XSO XSW XSE XSD
set row(nsmall) [list n top [list \
    {bias_n425 VSS VCN EN_B} {bias_n425 VSS VGN EN_B} {bias_n515 VSS EN_B EN} \
    {bias_n421 VSS VSTART_OFF EN_B} {bias_n422 VSS NSU VSTART_OFF} {bias_n842 NSU NSD EN} \
    {bias_n421 NSD VGP VGP}]]

# PMOS mirror D A B A B C B A B A D, A = XP1A to XP1D, B = XP2A to XP2D, C = XP3
set d [list bias_p24 VDD VDD VDD]
set a [list bias_p24 VDD NP1 VGP]
set b [list bias_p24 VDD NP2 VGP]
set c [list bias_p24 VDD VCN VGP]
set row(pmirror) [list p top [list $d $a $b $a $b $c $b $a $b $a $d]]

# PMOS cascodes D A B A B B A B A D, A = XPC1A to XPC1D, B = XPC2A to XPC2D
set d [list bias_p21 VDD VDD VDD]
set a [list bias_p21 NP1 VGN VCP]
set b [list bias_p21 NP2 VGP VCP]
set row(pcascode) [list p top [list $d $a $b $a $b $b $a $b $a $d]]

# XPB XENP XOGP XOCP
set row(psmall) [list p top [list \
    {bias_p116 VDD VCP VCP} {bias_p1035 VDD EN_B EN} {bias_p4235 VDD VGP EN} {bias_p4235 VDD VCP EN}]]

# start-up pull-up stack XPUE XPU1 to XPU5
set row(pstack) [list p top [list \
    {bias_p421 VDD PU0 EN_B} {bias_p4220 PU0 PU1 VSS} {bias_p4220 PU1 PU2 VSS} \
    {bias_p4220 PU2 PU3 VSS} {bias_p4220 PU3 PU4 VSS} {bias_p4220 PU4 VSTART_OFF VSS}]]

# decoupling, eight a row
set caps {}
foreach {net count} {VGP 4 VCP 1 IB_COMP 2 IB_CORE 8 IB_BUF 8} {
    lappend caps {*}[lrepeat $count [list bias_p1010 VDD VDD $net]]
}
set row(pcap1) [list p both [lrange $caps 0 7]]
set row(pcap2) [list p both [lrange $caps 8 15]]
set row(pcap3) [list p both [lrange $caps 16 22]]
set row(ncap) [list n both [list {*}[lrepeat 4 {bias_nl1010 VSS VSS VGN}] {bias_nl1010 VSS VSS VCN}]]

# filter capacitors, seven a row
set row(fcap1) [list n both [lrepeat 7 {bias_n2010 VSS VSS VDD_FILTERED}]]
set row(fcap2) [list n both [lrepeat 7 {bias_n2010 VSS VSS VDD_FILTERED}]]

# TRACK ORDER
# Source and drain tracks from the bottom, where a line that follows VDD would otherwise run
# beside one that follows VSS. A dash leaves a track free between them.
set order(pcascode) {VGN - NP1 NP2 VGP VDD}
set order(pmirror) {VCN - VDD NP1 NP2}
set order(ncascode) {VGP - N1 N2 VGN VSS}
set order(ocascode) {O1 O2 SC O3 VSTART_OFF - IB_COMP IB_BUF IB_CORE}
set order(nsmall) {VSS VCN VGN EN_B VSTART_OFF NSU NSD - VGP}
set order(psmall) {EN_B - VDD VCP VGP}
set gateorder(nsmall) {VGP EN EN_B VSTART_OFF}

# RESISTOR GROUPS
# {cell pitch l units ends}: ends lists the bottom and top net of every unit, left to right.
# Neighbouring heads on the same net are strapped, and a unit with both ends on VSS is a dummy,
# strapped over its body.
set row(rsource) [list res top [list bias_rs 1.17 53 6 \
    {VSS VSS NS RS1 RS2 RS1 RS2 RS3 VSS RS3 VSS VSS}]]
set row(rfilter) [list res top [list bias_rf 0.83 75 7 \
    {VDD RF1 RF2 RF1 RF2 RF3 RF4 RF3 RF4 RF5 RF6 RF5 RF6 VDD_FILTERED}]]

# COLUMNS
# Rows stack upwards from the bus. Each column takes its risers at its right end.
set columns [list \
    {pstack nbias pcap1 pcap2 pcap3 ncap} \
    {fcap1 fcap2 pcascode pmirror psmall} \
    {nsmall outputs ocascode pair ncascode} \
    {rsource} \
    {rfilter}]

set ports {VDD VSS IB_CORE IB_BUF IB_COMP VDD_FILTERED EN}

proc row_width {name} {
    lassign $::row($name) kind taps units
    if {$kind eq "res"} {
        lassign $units cell pitch l count
        return [expr {$count * $pitch + 1.0}]
    }
    set width 0
    foreach unit $units {
        set l [lindex [dict get $::device [lindex $unit 0]] 2]
        set width [expr {$width + $l + 1.2}]
    }
    return $width
}

proc row_nets {name} {
    lassign $::row($name) kind taps units
    if {$kind eq "res"} {
        set nets {}
        foreach net [lindex $units 4] { if {$net in {VSS VDD NS VDD_FILTERED}} { lappend nets $net } }
        return [lsort -unique $nets]
    }
    set nets [expr {$kind eq "n" ? "VSS" : "VDD"}]
    foreach unit $units { lappend nets {*}[lrange $unit 1 3] }
    return [lsort -unique $nets]
}

# BUS
# Nets that leave their column get a bus track. The lines that follow VDD lie between VDD
# and the filtered rail, over a first-metal VDD plane, and those that follow VSS between VDD
# and VSS, so that no bias line couples to the other rail along the bus. VSS is on top and
# sits over the substrate tap.
set seen [dict create]
foreach column $columns {
    set nets {}
    foreach name $column { lappend nets {*}[row_nets $name] }
    foreach net [lsort -unique $nets] { dict incr seen $net }
}
set stack {VDD_FILTERED EN IB_COMP IB_BUF IB_CORE VCP VGP VDD EN_B VSTART_OFF NS VCN VGN VSS}
set bus [dict create]
set y 1.0
foreach net $stack {
    if {$net ni $ports && (![dict exists $seen $net] || [dict get $seen $net] < 2)} continue
    if {$net eq "VSS"} { set y [expr {$y + 0.3}] }
    dict set bus $net $y
    set y [expr {$y + 0.8}]
}
dict for {net count} $seen {
    if {$count > 1 && ![dict exists $bus $net]} { error "$net has no place on the bus" }
}
set ybase [expr {[dict get $bus VSS] + 1.5}]
set reach [dict create]

load stavra_bias_source
box values 0 0 0 0

# MOS ROW
# Draws one row from its base and records {net y xfirst xlast} for every track.
proc mos_row {name x0 yb} {
    lassign $::row($name) kind taps units
    set well [expr {$kind eq "n" ? "VSS" : "VDD"}]
    # With its gate contact on top only, a generated device has its channel centre this far below its origin
    set dy [expr {$kind eq "n" ? -0.155 : -0.18}]
    set sd {}
    set gates {}
    set wmax 0
    foreach unit $units {
        lassign $unit cell left right gate
        foreach net [list $left $right] { if {$net ni $sd} { lappend sd $net } }
        if {$gate ne $well && $gate ni $gates} { lappend gates $gate }
        set wmax [expr {max($wmax, [lindex [dict get $::device $cell] 1])}]
    }
    set hits {}
    set xend [expr {$x0 + [row_width $name]}]

    if {$taps eq "both"} {
        set ytap [expr {$yb + 0.6}]
        tap [expr {$kind eq "n" ? "p" : "n"}] [expr {$x0 + 0.3}] [expr {$xend - 0.3}] $ytap
        via1 [expr {$xend - 0.7}] $ytap
        lappend hits [list $well $ytap [expr {$xend - 0.7}] [expr {$xend - 0.7}]]
        set ysd [expr {$yb + 1.5}]
    } else {
        set ysd [expr {$yb + 0.5}]
    }
    if {[info exists ::order($name)]} {
        if {[lsort [lsearch -all -inline -not -exact $::order($name) -]] ne [lsort $sd]} { error "track order of $name" }
        set sd $::order($name)
    }
    set level [dict create]
    foreach net $sd {
        if {$net ne "-"} { dict set level $net $ysd }
        set ysd [expr {$ysd + 0.6}]
    }
    set ydb [expr {$ysd - 0.6 + 0.8}]
    set ygate [expr {$ydb + $wmax + 0.9}]
    set glevel [dict create]
    if {[info exists ::gateorder($name)]} {
        set ordered [lmap net $::gateorder($name) { expr {$net in $gates ? $net : [continue]} }]
        set gates [concat $ordered [lmap net $gates { expr {$net in $ordered ? [continue] : $net} }]]
    }
    foreach net $gates {
        dict set glevel $net $ygate
        set ygate [expr {$ygate + 0.6}]
    }
    set yt [expr {$ygate - 0.6 + 0.75}]
    if {$gates eq ""} { set yt [expr {$ydb + $wmax + 1.1}] }

    set xs [dict create]
    set x $x0
    foreach unit $units {
        lassign $unit cell left right gate
        lassign [dict get $::device $cell] k w l
        set xc [expr {$x + $l / 2.0 + 0.6}]
        set y0 [expr {$ydb + $w / 2.0 - $dy}]
        place $cell $xc $y0
        foreach net [list $left $right] xsd [list [expr {$xc - $l / 2.0 - 0.145}] [expr {$xc + $l / 2.0 + 0.145}]] {
            set yn [dict get $level $net]
            rect m1 [expr {$xsd - 0.115}] [expr {$yn - 0.13}] [expr {$xsd + 0.115}] [expr {$ydb + 0.3}]
            via1 $xsd $yn
            dict lappend xs $net,$yn $xsd
        }
        set ytop [expr {$y0 + $w / 2.0 + 0.1}]
        if {$gate eq $well} {
            rect m1 [expr {$xc - 0.13}] $ytop [expr {$xc + 0.13}] $yt
        } else {
            set yn [dict get $glevel $gate]
            rect m1 [expr {$xc - 0.13}] $ytop [expr {$xc + 0.13}] [expr {$yn + 0.13}]
            via1 $xc $yn
            dict lappend xs $gate,$yn $xc
        }
        set x [expr {$x + $l + 1.2}]
    }
    dict for {key list} $xs {
        lassign [split $key ,] net yn
        lappend hits [list $net $yn [tcl::mathfunc::min {*}$list] [tcl::mathfunc::max {*}$list]]
    }

    tap [expr {$kind eq "n" ? "p" : "n"}] [expr {$x0 + 0.3}] [expr {$xend - 0.3}] $yt
    via1 [expr {$xend - 0.7}] $yt
    lappend hits [list $well $yt [expr {$xend - 0.7}] [expr {$xend - 0.7}]]
    if {$kind eq "p"} {
        # Local interconnect on VDD under the gate tracks, so that these lines, which follow
        # VDD, see VDD rather than the substrate below the well.
        rect li [expr {$x0 + 0.32}] [expr {$ydb + $wmax + 0.65}] [expr {$xend - 0.32}] $yt
        rect nwell [expr {$x0 - 0.2}] $yb [expr {$xend + 0.2}] [expr {$yt + 0.7}]
        return [list [expr {$yt + 0.7}] $hits]
    }
    return [list [expr {$yt + 1.0}] $hits]
}

# RESISTOR GROUP
proc res_group {name x0 yb} {
    lassign [lindex $::row($name) 2] cell pitch l count ends
    set hits {}
    set ybottom [expr {$yb + 1.5}]
    set yc [expr {$ybottom + $l / 2.0 + 1.0}]
    set ytop [expr {$yc + $l / 2.0 + 1.0}]
    set xfirst [expr {$x0 + 0.5 + $pitch / 2.0}]
    place $cell [expr {$xfirst + ($count - 1) * $pitch / 2.0}] $yc
    set half [expr {$pitch > 1.0 ? 0.295 : 0.125}]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$xfirst + $i * $pitch}]
        set bottom [lindex $ends [expr {2 * $i}]]
        set top [lindex $ends [expr {2 * $i + 1}]]
        if {$bottom eq "VSS" && $top eq "VSS"} {
            rect m1 [expr {$x - 0.125}] $ybottom [expr {$x + 0.125}] $ytop
        }
        foreach net [list $bottom $top] yh [list $ybottom $ytop] end {0 1} {
            # strap to the right neighbour on the same end
            if {$i < $count - 1 && [lindex $ends [expr {2 * $i + 2 + $end}]] eq $net} {
                rect m1 [expr {$x - $half}] [expr {$yh - 1.0}] [expr {$x + $pitch + $half}] [expr {$yh + 1.0}]
            }
            if {$net in {NS VDD VDD_FILTERED}} {
                set y [expr {$yh + 0.55}]
            } elseif {$net eq "VSS" && $end == 0} {
                set y [expr {$yh - 0.55}]
            } else {
                continue
            }
            via1 $x $y
            lappend hits [list $net $y $x $x]
        }
    }
    return [list [expr {$ytop + 1.5}] $hits]
}

# DRAW
proc riser_rank {a b} {
    set rank {VGN 0 VCN 1 NS 2 VSTART_OFF 3 EN_B 4 VSS 5 VDD 7 EN 8 VCP 9 VGP 10 IB_CORE 11 IB_BUF 12 IB_COMP 13}
    set ra [expr {[dict exists $rank $a] ? [dict get $rank $a] : 6}]
    set rb [expr {[dict exists $rank $b] ? [dict get $rank $b] : 6}]
    return [expr {$ra - $rb}]
}

set x0 1.0
foreach column $columns {
    set width 0
    foreach name $column { set width [expr {max($width, [row_width $name])}] }
    set y $ybase
    set hits {}
    foreach name $column {
        # Rows are aligned on the right, next to the risers, so that no track runs far
        set xrow [expr {$x0 + $width - [row_width $name]}]
        if {[lindex $row($name) 0] eq "res"} {
            lassign [res_group $name $xrow $y] y found
        } else {
            lassign [mos_row $name $xrow $y] y found
        }
        lappend hits {*}$found
    }

    # risers for every net on the bus or on more than one track
    set levels [dict create]
    foreach hit $hits {
        lassign $hit net yn
        dict lappend levels $net $yn
    }
    # Risers of the lines that follow VSS come first and those that follow VDD last, with
    # the rails and the local nets between them.
    set xr [expr {$x0 + $width + 0.8}]
    set xriser [dict create]
    set nets [lsort -command riser_rank [dict keys $levels]]
    foreach net $nets {
        set ys [dict get $levels $net]
        if {[dict exists $bus $net] || [llength [lsort -unique $ys]] > 1} {
            dict set xriser $net $xr
            riser $net $xr [lsort -unique $ys]
            set xr [expr {$xr + 1.0}]
        }
    }
    foreach hit $hits {
        lassign $hit net yn xa xb
        if {[dict exists $xriser $net]} { set xb [dict get $xriser $net] }
        track $yn [expr {$xa - 0.2}] [expr {$xb + 0.2}]
    }
    set x0 [expr {$xr + 1.0}]
}
set xmax $x0

# BUS TRACKS, VDD PLANE AND SUBSTRATE TAP
# A port's track runs from the left edge, where its label sits, and any other track from just
# before its first riser.
dict for {net y} $bus {
    set xs [dict get $reach $net]
    set x1 [expr {$net in $ports ? 0.5 : [tcl::mathfunc::min {*}$xs] - 1.5}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    if {$net eq "VSS"} {
        rect m2 0.5 [expr {$y - 0.5}] [expr {$xmax - 0.5}] [expr {$y + 0.5}]
    } else {
        rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    }
}
set yvdd [dict get $bus VDD]
rect m1 0.5 [expr {[dict get $bus EN] - 0.4}] [expr {$xmax - 0.5}] [expr {$yvdd + 0.2}]
for {set x 2.0} {$x < $xmax - 2.0} {set x [expr {$x + 10.0}]} { via1 $x $yvdd }
set y [dict get $bus VSS]
rect psd 0.5 [expr {$y - 0.45}] [expr {$xmax - 0.5}] [expr {$y + 0.45}]
rect psc 0.62 [expr {$y - 0.33}] [expr {$xmax - 0.62}] [expr {$y + 0.33}]
rect li 0.52 [expr {$y - 0.33}] [expr {$xmax - 0.52}] [expr {$y + 0.33}]
box values 0.7um [expr {$y - 0.27}]um [expr {$xmax - 0.7}]um [expr {$y + 0.27}]um
sky130::mcon_draw
# The via row stops short of the VSS port label, which Magic would otherwise move onto via1
box values 2.5um [expr {$y - 0.3}]um [expr {$xmax - 0.8}]um [expr {$y + 0.3}]um
sky130::via1_draw

# PORTS
set index 1
foreach net $ports {
    set y [dict get $bus $net]
    box values 0.8um [expr {$y - 0.15}]um 1.2um [expr {$y + 0.15}]um
    label $net c m2
    port make $index
    incr index
}

# Inner lines named for the benches, which set them at the start of a transient
foreach net {VGP VCP VGN VCN VSTART_OFF} {
    set y [dict get $bus $net]
    set x [expr {[tcl::mathfunc::min {*}[dict get $reach $net]] - 1.0}]
    box values [expr {$x - 0.2}]um [expr {$y - 0.15}]um [expr {$x + 0.2}]um [expr {$y + 0.15}]um
    label $net c m2
}

# FLATTEN AND WRITE
# The GDS is written flat, so implants of neighbouring instances are merged by Magic.
select top cell
expand
flatten stavra_bias
load stavra_bias

file mkdir build/gds
gds write build/gds/stavra_bias.gds
file mkdir build/lef
select top cell
lef write build/lef/stavra_bias.lef

quit -noprompt
