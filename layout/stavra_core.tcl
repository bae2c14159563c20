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
proc via3 {x y} { around $x $y 0.16; sky130::via3_draw }

proc track {y x1 x2} { rect m2 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}] }

proc generate {cell device params} {
    load $cell
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]
}

proc place {cell x y} {
    load stavra_core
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

proc vtap {x y1 y2} {
    rect psd [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect psc [expr {$x - 0.13}] [expr {$y1 + 0.12}] [expr {$x + 0.13}] [expr {$y2 - 0.12}]
    rect li [expr {$x - 0.13}] [expr {$y1 - 0.15}] [expr {$x + 0.13}] [expr {$y2 - 0.02}]
    box values [expr {$x - 0.085}]um [expr {$y1 + 0.2}]um [expr {$x + 0.085}]um [expr {$y2 - 0.2}]um
    sky130::mcon_draw
    rect m1 [expr {$x - 0.2}] [expr {$y1 + 0.14}] [expr {$x + 0.2}] [expr {$y2 - 0.14}]
}

# Riser from a bus track to the local tracks of the same net
proc riser {net x ys} {
    set bus [dict get $::bus $net]
    set low [tcl::mathfunc::min $bus {*}$ys]
    set high [tcl::mathfunc::max $bus {*}$ys]
    dict lappend ::reach $net $x
    rect m3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    via2 $x $bus
    foreach y $ys { via2 $x $y }
}

# BUS
# One m2 track a net along the bottom edge. VSS is on top and sits under the substrate tap.

set bus [dict create VSS 10.3 VDD 9.2 IB 8.4 VH 7.6 VL 6.8 TAIL 6.0 VX 5.2 P 4.4 FB 3.6 D1 2.8 OUT1 2.0 CZ 1.2]
set reach [dict create]
set ybase 12.5
set ybelow 0.5

# UNIT CELLS

generate core_p416 sky130_fd_pr__pfet_01v8_lvt {w 4 l 16 guard 0}
generate core_p216 sky130_fd_pr__pfet_01v8_lvt {w 2 l 16 guard 0}
generate core_p123 sky130_fd_pr__pfet_01v8_lvt {w 12 l 3 guard 0}
generate core_n254 sky130_fd_pr__nfet_01v8 {w 2.5 l 4 guard 0}
generate core_nl50 sky130_fd_pr__nfet_01v8_lvt {w 50 l 0.5 guard 0}
generate core_n48 sky130_fd_pr__nfet_01v8 {w 4 l 8 guard 0}
generate core_n28 sky130_fd_pr__nfet_01v8 {w 2 l 8 guard 0}
generate core_r75 sky130_fd_pr__res_high_po_0p35 {w 0.35 l 75 nx 40 guard 0}
generate core_r50 sky130_fd_pr__res_high_po_0p35 {w 0.35 l 50 guard 0}
generate core_cc sky130_fd_pr__cap_mim_m3_1 {w 30 l 30}

# MOS ROW
# Each unit is {left right gate}, with an empty gate for a dummy, which is tied to its left net
# in first metal. S/D nets get one m2 track each across the row, gates a track over the top or
# bottom gate contacts, and every net a riser to the bus. A row above the bus has its risers at
# the right end, and a row below it at the left end.
# A narrower unit of the same L adds its cell and width, {left right gate cell width}. It is
# centred on the row, so its S/D nets must sit on the inner tracks, and a first-metal strap takes
# its gate out to the row's gate track.

proc mos_row {cell kind w l x0 units sd gtop gbot well {below 0}} {
    set pitch [expr {$l + 1.2}]
    set gc [expr {$w / 2.0 + ($kind eq "p" ? 0.32 : 0.275)}]
    if {$below} {
        set yt [expr {$::ybelow - 0.7}]
        set y0 [expr {$yt - $gc - 1.0}]
    } else {
        set y0 [expr {$::ybase + $w / 2.0 + 1.2}]
        set yt [expr {$y0 + $gc + 1.0}]
    }
    set n [llength $units]
    set xfirst [expr {$x0 + $l / 2.0 + 0.6}]
    set xlast [expr {$xfirst + ($n - 1) * $pitch}]
    set xend [expr {$xlast + $l / 2.0 + 0.6}]

    # units
    set i 0
    foreach unit $units {
        lassign $unit left right gate narrow width
        set xc [expr {$xfirst + $i * $pitch}]
        set xl [expr {$xc - $l / 2.0 - 0.145}]
        set xr [expr {$xc + $l / 2.0 + 0.145}]
        if {$narrow eq ""} {
            place $cell $xc $y0
        } else {
            place $narrow $xc $y0
            foreach net [list $left $right] {
                if {abs([dict get $sd $net]) > $width / 2.0 - 0.13} { error "$net is off the S/D contacts of $narrow" }
            }
        }
        via1 $xl [expr {$y0 + [dict get $sd $left]}]
        if {$gate eq ""} {
            rect m1 [expr {$xl - 0.115}] [expr {$y0 + $w / 2.0 - 0.3}] [expr {$xc - $l / 2.0 + 0.3}] [expr {$y0 + $gc + 0.115}]
            rect m1 [expr {$xc + $l / 2.0 - 0.3}] [expr {$y0 + $w / 2.0 - 0.3}] [expr {$xr + 0.115}] [expr {$y0 + $gc + 0.115}]
        } else {
            via1 $xr [expr {$y0 + [dict get $sd $right]}]
            if {$gate eq $gtop} { set side 1 } else { set side -1 }
            via1 $xc [expr {$y0 + $side * $gc}]
            if {$narrow ne ""} {
                set ys [lsort -real [list [expr {$y0 + $side * ($width / 2.0 + $gc - $w / 2.0)}] [expr {$y0 + $side * $gc}]]]
                rect m1 [expr {$xc - 0.13}] [lindex $ys 0] [expr {$xc + 0.13}] [lindex $ys 1]
            }
        }
        incr i
    }

    # well and tap
    if {$kind eq "p"} {
        rect nwell [expr {$xfirst - $l / 2.0 - 0.8}] [expr {$y0 - $w / 2.0 - 0.8}] [expr {$xlast + $l / 2.0 + 0.8}] [expr {$yt + 0.7}]
        tap n [expr {$xfirst - $l / 2.0}] [expr {$xlast + $l / 2.0}] $yt
    } else {
        tap p [expr {$xfirst - $l / 2.0}] [expr {$xlast + $l / 2.0}] $yt
    }

    # Tall units also get tap columns at both ends, to keep every n-diffusion within 15 um of a tap
    if {$kind eq "n" && $w > 20} {
        set y1 [expr {[dict get $::bus VSS] + 0.45}]
        set y2 [expr {$yt + 0.3}]
        vtap [expr {$xfirst - $l / 2.0 - 1.0}] $y1 $y2
        vtap [expr {$xlast + $l / 2.0 + 1.0}] $y1 $y2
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

load stavra_core
box values 0 0 0 0

# MIRROR ROW
# Below the bus, with its six risers at the left end, clear of those of the rows above.
# Reference and MH and ML feeds as 2/16 halves in the order H L R R L H, tail and output source
# units mirrored around them. The four nets of the halves take the inner tracks.
set d {VDD VDD ""}
set o {VDD VX IB}
set t {VDD TAIL IB}
set h {VDD VH IB core_p216 2}
set r {VDD IB IB core_p216 2}
set l {VDD VL IB core_p216 2}
set units [list $d $o $o $o $t $h $l $r $r $l $h $t $o $o $o $d]
mos_row core_p416 p 4 16 9.0 $units {TAIL -1.375 VDD -0.825 IB -0.275 VH 0.275 VL 0.825 VX 1.375} IB "" VDD 1
set x 2.0

# INPUT PAIR
# A (P, D1) and B (VH, OUT1) in the order A B B A B A A B, own n-well on TAIL
set d {TAIL TAIL ""}
set a {TAIL D1 P}
set b {TAIL OUT1 VH}
set units [list $d $a $b $b $a $b $a $a $b $d]
set x [mos_row core_p123 p 12 3 [expr {$x + 1.0}] $units {TAIL -3.0 D1 0.0 OUT1 3.0} P VH TAIL]

# MH
set d {VSS VSS ""}
set x [mos_row core_n254 n 2.5 4 $x [list $d {VSS VH VH} {VSS VH VH} $d] {VSS -0.6 VH 0.6} VH "" VSS]

# ML
set m {VSS VL VL}
set x [mos_row core_nl50 n 50 0.5 $x [list $d $m $m $m $m $m $m $m $m $d] {VSS -10.0 VL 10.0} VL "" VSS]

# A1 LOADS AND OUTPUT STAGE
# n6 units around the n3 and n4 halves, which are 2/8 in the order A B B A
set six {VSS VX OUT1}
set a {VSS D1 D1 core_n28 2}
set b {VSS OUT1 D1 core_n28 2}
set units [list $d $six $six $a $b $b $a $six $six $d]
set x [mos_row core_n48 n 4 8 $x $units {VX -0.825 VSS -0.275 D1 0.275 OUT1 0.825} D1 OUT1 VSS]

# R1 AND R2
# 40 units from one generator call, 0.83 um apart, dummies at both ends. R1 units (A) and R2
# units (B) alternate around a central AA, and each string is joined end to end in position
# order, on alternate ends.
set pitch 0.83
set xr0 [expr {$x + 1.0}]
set yc [expr {$ybase + 0.5 + 2.05 + 37.5}]
place core_r75 [expr {$xr0 + 19.5 * $pitch}] $yc
set order [split "D[string repeat AB 9]AA[string repeat BA 9]D" ""]
set positions [dict create A {} B {} D {}]
set k 0
foreach kind $order {
    dict lappend positions $kind [expr {$xr0 + $k * $pitch}]
    incr k
}
set xrend [expr {$xr0 + 39 * $pitch + 1.0}]

set low(A) [expr {$yc - 39.1}]
set low(B) [expr {$yc - 38.3}]
set high(A) [expr {$yc + 37.9}]
set high(B) [expr {$yc + 38.6}]
set yP [expr {$yc + 39.3}]
set yVL [expr {$yc + 40.0}]
set yFB [expr {$yc + 40.7}]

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

# string ends
set a1 [lindex [dict get $positions A] 0]
set a20 [lindex [dict get $positions A] end]
set b1 [lindex [dict get $positions B] 0]
set b18 [lindex [dict get $positions B] end]
foreach xe [list $a20 $b1] {
    rect m1 [expr {$xe - 0.15}] [expr {$yc + 39.0}] [expr {$xe + 0.15}] [expr {$yc + 40.95}]
}
via1 $a1 $yP
via1 $b18 $yP
via1 $a20 $yVL
via1 $b1 $yFB
set k 0
foreach {net y xe} [list P $yP $a1 VL $yVL $a20 FB $yFB $b1] {
    set xriser [expr {$xrend + 0.8 + $k}]
    track $y [expr {$xe - 0.2}] [expr {$xriser + 0.2}]
    riser $net $xriser [list $y]
    incr k
}

# dummies strapped over their body and down to the substrate tap
foreach xe [dict get $positions D] {
    rect m1 [expr {$xe - 0.125}] 10.5 [expr {$xe + 0.125}] [expr {$yc + 39.55}]
}
set x [expr {$xrend + 0.8 + $k + 1.5}]

# NULLING RESISTOR
set xz [expr {$x + 0.5}]
set yz [expr {$ybase + 0.5 + 2.05 + 25.0}]
place core_r50 $xz $yz
set xout [expr {$xz + 1.5}]
set xcz [expr {$xz + 2.5}]
via1 $xz [expr {$yz - 26.0}]
track [expr {$yz - 26.0}] [expr {$xz - 0.2}] [expr {$xout + 0.2}]
riser OUT1 $xout [list [expr {$yz - 26.0}]]
via1 $xz [expr {$yz + 26.0}]
track [expr {$yz + 26.0}] [expr {$xz - 0.2}] [expr {$xcz + 0.2}]

# MILLER CAPACITOR
# Bottom plate (m3) on VX from below, top plate (m4) on CZ from the left
set xm [expr {$xcz + 1.6 + 15.93}]
set ym [expr {$ybase + 2.0 + 15.2}]
place core_cc $xm $ym
riser CZ $xcz [list [expr {$yz + 26.0}] $ym]
via3 $xcz $ym
rect m4 [expr {$xcz - 0.25}] [expr {$ym - 0.3}] [expr {$xm - 15.0}] [expr {$ym + 0.3}]
set vx [dict get $bus VX]
rect m3 [expr {$xm - 0.2}] [expr {$vx - 0.2}] [expr {$xm + 0.2}] [expr {$ym - 14.5}]
via2 $xm $vx
dict lappend reach VX $xm
set xmax [expr {$xm + 17.0}]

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
foreach net {VDD VSS IB VX FB} {
    set y [dict get $bus $net]
    set x1 [tcl::mathfunc::min {*}[dict get $reach $net]]
    box values [expr {$x1 - 0.2}]um [expr {$y - 0.15}]um [expr {$x1 + 0.2}]um [expr {$y + 0.15}]um
    label $net c m2
    port make $index
    incr index
}

# OUTPUT
file mkdir build/gds
gds write build/gds/stavra_core.gds
file mkdir build/lef
lef write build/lef/stavra_core.lef
quit -noprompt
