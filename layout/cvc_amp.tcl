# cvc_amp: folded-cascode charge amplifier
source [file join [file dirname [info script]] lib.tcl]

# start clean: load would bring back the last run's cvc_amp.mag and its devices
file delete -force cvc_amp.mag {*}[glob -nocomplain sky130_fd_pr__*.mag]
load cvc_amp

# Helpers

proc q {v} { expr {round($v * 200) / 200.0} }

proc r {layer x1 y1 x2 y2} {
    rect $layer [q $x1] [q $y1] [q $x2] [q $y2]
}

# lib's via leaves 0.07 um of metal2 past a via2 cut along the wire and 0.04 um of
# metal3 across it, under the 0.085 and 0.065 um rules, so via2 gets its own surrounds
proc v {kind x y {dir v}} {
    if {$kind ne "via2"} {
        via $kind [q $x] [q $y] $dir
        return
    }
    set e [expr {$dir eq "v" ? 0.185 : 0.14}]
    set f [expr {$dir eq "v" ? 0.14 : 0.185}]
    r metal2 [expr {$x - $f}] [expr {$y - $e}] [expr {$x + $f}] [expr {$y + $e}]
    r metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# vertical metal3 wire, 0.4 wide
proc m3 {x y1 y2} {
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    r metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

# horizontal metal2 wire, 0.4 wide
proc m2 {y x1 x2} {
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    r metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

proc stack {x y} {
    v via1 $x $y h
    v via2 $x $y v
}

# A guarded device with its ring lower-left centre at (x, y); returns its geometry.
# Only the top and bottom ring strips carry metal1: contacts on all four sides
# collide at the corners.
proc unit {name kind x y w l nf} {
    device $name $kind $x $y w $w l $l nf $nf guard 1 viagb 100 viagt 100
    lassign [box values] bx1 by1 bx2 by2
    set rl [expr {$bx1 / 200.0 + 0.265}]
    set rr [expr {$bx2 / 200.0 - 0.265}]
    set rb [expr {$by1 / 200.0 + 0.265}]
    set rt [expr {$by2 / 200.0 - 0.265}]
    set p [expr {($rr - $rl - 1.14) / $nf}]
    return [dict create rl $rl rr $rr rb $rb rt $rt \
        xc [expr {($rl + $rr) / 2.0}] yc [expr {($rb + $rt) / 2.0}] \
        w $w l $l nf $nf p $p alt [expr {$nf > 1 && $l < 0.26}]]
}

proc cols {u} {
    set xs {}
    for {set k 0} {$k <= [dict get $u nf]} {incr k} {
        lappend xs [expr {[dict get $u xc] + ($k - [dict get $u nf] / 2.0) * [dict get $u p]}]
    }
    return $xs
}

proc pady {u side} {
    expr {$side eq "t" ? [dict get $u rt] - 0.51 : [dict get $u rb] + 0.51}
}

# metal1 strap over the gate contacts along one side
proc strap {u side} {
    set nf [dict get $u nf]
    set p [dict get $u p]
    set x0 [expr {[dict get $u xc] - ($nf - 1) / 2.0 * $p}]
    set x1 [expr {[dict get $u xc] + ($nf - 1) / 2.0 * $p}]
    set y [pady $u $side]
    r metal1 [expr {$x0 - 0.2}] [expr {$y - 0.115}] [expr {$x1 + 0.2}] [expr {$y + 0.115}]
}

# via1 on every even or odd column, over the track band y1..y2 (relative to the centre)
proc taps {u parity y1 y2} {
    set k 0
    foreach x [cols $u] {
        if {$k % 2 == $parity} {
            r via1 [expr {$x - 0.13}] [expr {[dict get $u yc] + $y1}] \
                [expr {$x + 0.13}] [expr {[dict get $u yc] + $y2}]
        }
        incr k
    }
}

# supply track down onto the side strip of a ring it crosses
proc ringtap {x y1 y2} {
    r mcon [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    r metal1 [expr {$x - 0.145}] [expr {$y1 - 0.06}] [expr {$x + 0.145}] [expr {$y2 + 0.06}]
    r via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Track bands, relative to the row centre
set T2 {{-2.3 -0.2} {0.2 2.3}}
set T3 {{-2.3 -0.9} {-0.7 0.7} {0.9 2.3}}
set T4 {{-2.3 -1.3} {-1.1 -0.1} {0.1 1.1} {1.3 2.3}}

proc band {set i} { lindex $set $i }
proc track {u set i x1 x2} {
    lassign [band $set $i] y1 y2
    set yc [dict get $u yc]
    r metal2 $x1 [expr {$yc + $y1}] $x2 [expr {$yc + $y2}]
}
proc tmid {u set i} {
    lassign [band $set $i] y1 y2
    expr {[dict get $u yc] + ($y1 + $y2) / 2.0}
}

# Floorplan

set NL sky130_fd_pr__nfet_01v8_lvt
set N sky130_fd_pr__nfet_01v8
set P sky130_fd_pr__pfet_01v8
set PL sky130_fd_pr__pfet_01v8_lvt
set PH sky130_fd_pr__pfet_01v8_hvt

# Rings sit 0.6 um apart instead of sharing a strip: overlapping rings from two
# generated cells put their contact cuts out of step.
set G 0.6
set xL 8.0
set yA 3.2
set yC 20.54
set y5 36.2
set y6 59.3
set W 220.0

# lanes between the arrays and the load capacitor
set xTail 135.0
set xIbn 136.6
set xVcm 138.2
set xF1 139.8
set xF2 141.4
set xOut 145.0
set xRst 146.6

# Tail current source: 26 units of W=50 in two rows

set tail {}
foreach row {0 1} {
    set x $xL
    for {set i 0} {$i < 13} {incr i} {
        set u [unit xmt_${row}_$i $N $x [expr {$yA + $row * (6.57 + $G)}] 5 0.5 10]
        lappend tail $u
        set x [expr {[dict get $u rr] + $G}]
    }
}

foreach u $tail {
    strap $u t
    strap $u b
    taps $u 0 {*}[band $T2 0]
    taps $u 1 {*}[band $T2 1]
    v via1 [dict get $u xc] [pady $u t] h
    ringtap [dict get $u rl] [expr {[dict get $u yc] - 2.3}] [expr {[dict get $u yc] - 0.2}]
    ringtap [dict get $u rr] [expr {[dict get $u yc] - 2.3}] [expr {[dict get $u yc] - 0.2}]
}

foreach row {0 1} {
    set u [lindex $tail [expr {$row * 13}]]
    set yc [dict get $u yc]
    track $u $T2 0 $xL [dict get [lindex $tail [expr {$row * 13 + 12}]] rr]
    track $u $T2 1 [expr {$xL - 1.6}] [expr {$xTail + 0.4}]
    r metal2 [dict get $u xc] [expr {[pady $u t] - 0.16}] [expr {$xIbn + 0.4}] [expr {[pady $u t] + 0.16}]
    v via2 $xTail [tmid $u $T2 1]
    v via2 $xIbn [pady $u t]
}

# source stitches to the bottom rail
foreach u [lrange $tail 0 12] {
    set x [dict get $u xc]
    set u2 [lindex $tail [expr {[lsearch $tail $u] + 13}]]
    m3 $x 0.7 [expr {[tmid $u2 $T2 0] + 0.3}]
    v via2 $x 0.9
    v via2 $x [tmid $u $T2 0]
    v via2 $x [tmid $u2 $T2 0]
}

# Input pair: ABBA rows of W=100 units, dummies at both ends

set pat {{a b b a a b b a a b} {b a a b b a a b b a}}
set pair {}
set dums {}
foreach row {0 1} {
    set y [expr {$yC + $row * (6.57 + $G)}]
    set d [unit xmd_${row}_0 $NL $xL $y 5 0.15 2]
    lappend dums $d
    set x [expr {[dict get $d rr] + $G}]
    set i 0
    foreach s [lindex $pat $row] {
        set u [unit xm_${row}_$i $NL $x $y 5 0.15 20]
        dict set u side $s
        dict set u row $row
        lappend pair $u
        set x [expr {[dict get $u rr] + $G}]
        incr i
    }
    lappend dums [unit xmd_${row}_1 $NL $x $y 5 0.15 2]
}
set pairR [dict get [lindex $dums end] rr]

# dummies: gate, source and drain onto the ring
foreach d $dums {
    set cs [cols $d]
    r metal1 [expr {[lindex $cs 0] - 0.115}] [dict get $d rb] \
        [expr {[lindex $cs end] + 0.115}] [expr {[pady $d t] + 0.115}]
}

# gate bus channel under the pair: VSS guard, inn, VSS guard, vcm; the VSS plate
# below is split under vcm so it stays under 3 um wide, and bridges join the halves
set yB1 [expr {$yA + 2 * 6.57 + $G}]
set yG0 [expr {$yB1 + 0.55}]
set yInn [expr {$yB1 + 1.25}]
set yG1 [expr {$yB1 + 1.95}]
set yVcm [expr {$yB1 + 2.65}]
r metal1 2.2 $yB1 [dict get [lindex $tail end] rr] [expr {$yB1 + 2.1}]
r metal1 2.2 [expr {$yB1 + 2.6}] [dict get [lindex $tail end] rr] $yC
for {set x 12.0} {$x < $pairR} {set x [expr {$x + 20}]} {
    r metal1 $x [expr {$yB1 + 2.0}] [expr {$x + 1.0}] [expr {$yB1 + 2.7}]
}
foreach y [list $yG0 $yG1] {
    r metal2 2.2 [expr {$y - 0.15}] $pairR [expr {$y + 0.15}]
    for {set x 10.0} {$x < $pairR - 2} {set x [expr {$x + 20}]} {
        v via1 $x $y h
    }
}

set xInnEnd 0
set xVcmBeg 1000
foreach u $pair {
    set row [dict get $u row]
    set x [expr {[dict get $u xc] + ($row == 0 ? -1.5 : 1.5)}]
    strap $u t
    strap $u b
    taps $u 0 {*}[band $T3 0]
    taps $u 1 {*}[band $T3 [expr {[dict get $u side] eq "a" ? 1 : 2}]]
    stack $x [pady $u t]
    stack $x [pady $u b]
    if {[dict get $u side] eq "a"} {
        set yb $yVcm
        set xVcmBeg [expr {min($xVcmBeg, $x)}]
    } else {
        set yb $yInn
        set xInnEnd [expr {max($xInnEnd, $x)}]
    }
    m3 $x [expr {$yb - 0.2}] [expr {[pady $u t] + 0.13}]
    v via2 $x $yb
}
m2 $yInn 0 [expr {$xInnEnd + 0.3}]
m2 $yVcm [expr {$xVcmBeg - 0.3}] [expr {$xVcm + 0.4}]
v via2 $xVcm $yVcm
m3 $xVcm 0 [expr {$yVcm + 0.2}]

foreach row {0 1} {
    set u [lindex $pair [expr {$row * 10}]]
    track $u $T3 0 [expr {$xL - 1.6}] [expr {$xTail + 0.4}]
    track $u $T3 1 $xL [expr {$xF1 + 0.4}]
    track $u $T3 2 $xL [expr {$xF2 + 0.4}]
    v via2 $xTail [tmid $u $T3 0]
    v via2 $xF1 [tmid $u $T3 1]
    v via2 $xF2 [tmid $u $T3 2]
}

# tail trunks at both ends of the arrays
set u0 [lindex $tail 0]
set u1 [lindex $pair 10]
foreach x [list [expr {$xL - 1.2}] $xTail] {
    m3 $x [expr {[tmid $u0 $T2 1] - 0.3}] [expr {[tmid $u1 $T3 0] + 0.3}]
}
v via2 [expr {$xL - 1.2}] [tmid $u0 $T2 1]
v via2 [expr {$xL - 1.2}] [tmid [lindex $tail 13] $T2 1]
v via2 [expr {$xL - 1.2}] [tmid [lindex $pair 0] $T3 0]
v via2 [expr {$xL - 1.2}] [tmid $u1 $T3 0]
v via2 $xTail [tmid [lindex $tail 13] $T2 1]

# Idle switch, left of the pair, next to the ports

set xml [unit xml $NL 2.4 $yC 5 0.15 1]
lassign [cols $xml] c0 c1
set yx [dict get $xml yc]
r metal2 [expr {$c0 - 0.13}] [expr {$yx - 0.7}] 1.5 [expr {$yx + 0.7}]
r via1 [expr {$c0 - 0.13}] [expr {$yx - 0.7}] [expr {$c0 + 0.13}] [expr {$yx + 0.7}]
r metal2 [expr {$c1 - 0.13}] [expr {$yx - 0.7}] 4.95 [expr {$yx + 0.7}]
r via1 [expr {$c1 - 0.13}] [expr {$yx - 0.7}] [expr {$c1 + 0.13}] [expr {$yx + 0.7}]
v via2 1.7 $yx
m3 1.7 [expr {$yInn - 0.2}] [expr {$yx + 0.3}]
v via2 1.7 $yInn
set xSf 4.72
set xIdle [dict get $xml xc]
v via2 $xSf $yx
strap $xml t
strap $xml b
stack $xIdle [pady $xml t]

# Channel buses between the NMOS and PMOS rows: the lower set serves the NMOS row
# below, the upper set the PMOS row above, and jumpers join the nets both use

set busLo {sF 43.5 idle 44.3 rst 45.1 rstn 45.9 rsta 46.7 ibn 47.5 bp 48.3 bpc 49.1 bnc 49.9}
set busHi {rstn_stack 51.1 idle 51.9 rst 52.7 rstn 53.5 rsta 54.3 bp 55.1 bpc 55.9 bnc 56.7}
set hooks {}

proc hook {net x y side} {
    global hooks
    lappend hooks [list $net $x $y $side]
}

# A small device with its own ring; even columns leave to the left, odd ones to the
# right, supplies drop onto the ring, the gate leaves towards the channel
proc small {name kind x y w l nf even odd gate side} {
    set u [unit $name $kind $x $y $w $l $nf]
    set half [expr {$w / 2.0}]
    if {$nf == 1} {
        set b [expr {min(0.7, $half - 0.2)}]
        set be [list -$b $b]
        set bo [list -$b $b]
    } else {
        set be [list [expr {0.2 - $half}] -0.1]
        set bo [list 0.1 [expr {$half - 0.2}]]
    }
    set yc [dict get $u yc]
    set rl [dict get $u rl]
    set rr [dict get $u rr]
    set cs [cols $u]
    taps $u 0 [expr {[lindex $be 0] + 0.1}] [expr {[lindex $be 1] - 0.1}]
    taps $u 1 [expr {[lindex $bo 0] + 0.1}] [expr {[lindex $bo 1] - 0.1}]
    set ye [expr {$yc + ([lindex $be 0] + [lindex $be 1]) / 2.0}]
    set yo [expr {$yc + ([lindex $bo 0] + [lindex $bo 1]) / 2.0}]
    set xe [lindex $cs end-[expr {$nf % 2}]]
    set xo [lindex $cs 1]
    if {$even in {VDD VSS}} {
        r metal2 [expr {$rl - 0.2}] [expr {$yc + [lindex $be 0]}] [expr {$xe + 0.13}] [expr {$yc + [lindex $be 1]}]
        ringtap $rl [expr {$yc + [lindex $be 0]}] [expr {$yc + [lindex $be 1]}]
    } else {
        r metal2 [expr {$rl - 0.9}] [expr {$yc + [lindex $be 0]}] [expr {$xe + 0.13}] [expr {$yc + [lindex $be 1]}]
        v via2 [expr {$rl - 0.7}] $ye
        hook $even [expr {$rl - 0.7}] $ye $side
    }
    if {$odd in {VDD VSS}} {
        r metal2 [expr {$xo - 0.13}] [expr {$yc + [lindex $bo 0]}] [expr {$rr + 0.2}] [expr {$yc + [lindex $bo 1]}]
        ringtap $rr [expr {$yc + [lindex $bo 0]}] [expr {$yc + [lindex $bo 1]}]
    } else {
        r metal2 [expr {$xo - 0.13}] [expr {$yc + [lindex $bo 0]}] [expr {$rr + 0.9}] [expr {$yc + [lindex $bo 1]}]
        v via2 [expr {$rr + 0.7}] $yo
        hook $odd [expr {$rr + 0.7}] $yo $side
    }
    set xg [dict get $u xc]
    set near [expr {$side eq "lo" ? "t" : "b"}]
    set far [expr {$side eq "lo" ? "b" : "t"}]
    strap $u $near
    strap $u $far
    stack $xg [pady $u $near]
    if {[dict get $u alt]} {
        stack $xg [pady $u $far]
        m3 $xg [pady $u $far] [pady $u $near]
    }
    hook $gate $xg [pady $u $near] $side
    return $u
}

# NMOS row: bias, logic, reset switch, NMOS cascodes and mirror

set x $xL
foreach {name kind w l nf e o g} {
    xmb7 N 1 2 1 bnc VSS bnc
    xmb4 N 5 0.5 1 bpc VSS ibn
    xmb2 N 5 0.5 2 bp VSS ibn
    xmb1 N 5 0.5 1 ibn VSS ibn
    xmi6 N 4 0.15 1 rsta VSS rstn
    xmi4 N 4 0.15 1 rstn VSS idle
    xmi1 N 4 0.15 1 rstn VSS rst
} {
    set u [small $name [set $kind] $x $y5 $w $l $nf $e $o $g lo]
    set x [expr {[dict get $u rr] + 2.4}]
}

set xmr1 [unit xmr1 $NL $x $y5 5 0.15 8]
set x [expr {[dict get $xmr1 rr] + $G}]
set casn {}
foreach s {3 4 4 3} i {0 1 2 3} {
    set u [unit xmn${s}_$i $N $x $y5 5 0.25 10]
    dict set u side $s
    lappend casn $u
    set x [expr {[dict get $u rr] + $G}]
}
set mirn {}
foreach s {1 2 2 1} i {0 1 2 3} {
    set u [unit xmn${s}_$i $N $x $y5 5 0.5 10]
    dict set u side $s
    lappend mirn $u
    set x [expr {[dict get $u rr] + $G}]
}

# reset switch: out on even columns, sF on odd
taps $xmr1 0 {*}[band $T4 3]
taps $xmr1 1 {*}[band $T4 0]
strap $xmr1 t
strap $xmr1 b
set xg [dict get $xmr1 xc]
stack $xg [pady $xmr1 t]
stack $xg [pady $xmr1 b]
m3 $xg [pady $xmr1 b] [pady $xmr1 t]
hook rsta $xg [pady $xmr1 t] lo
set cs [cols $xmr1]
track $xmr1 $T4 0 [expr {[lindex $cs 1] - 0.2}] [expr {[lindex $cs end-1] + 0.2}]

# cascodes: low on even columns, mirror or out on odd
foreach u $casn {
    set s [dict get $u side]
    taps $u 0 {*}[band $T4 [expr {$s == 3 ? 0 : 1}]]
    taps $u 1 {*}[band $T4 [expr {$s == 3 ? 2 : 3}]]
    strap $u t
    strap $u b
    stack [dict get $u xc] [pady $u t]
    stack [dict get $u xc] [pady $u b]
    m3 [dict get $u xc] [pady $u b] [pady $u t]
}
set c0 [lindex $casn 0]
set c3 [lindex $casn 3]
r metal2 [dict get $c0 xc] [expr {[pady $c0 t] - 0.16}] [dict get $c3 xc] [expr {[pady $c0 t] + 0.16}]
set xBnc [expr {[dict get $c0 rr] + $G / 2}]
v via2 $xBnc [pady $c0 t]
hook bnc $xBnc [pady $c0 t] lo
set xOutV [expr {[dict get [lindex $casn 1] rr] + $G / 2}]

# mirror: low on odd columns, VSS on even
foreach u $mirn {
    set s [dict get $u side]
    taps $u 0 {*}[band $T4 3]
    taps $u 1 {*}[band $T4 [expr {$s == 1 ? 0 : 1}]]
    strap $u t
    strap $u b
    v via1 [dict get $u xc] [pady $u t] h
    ringtap [dict get $u rl] {*}[lmap y [band $T4 3] {expr {[dict get $u yc] + $y}}]
}
set m0 [lindex $mirn 0]
set m3u [lindex $mirn 3]
ringtap [dict get $m3u rr] {*}[lmap y [band $T4 3] {expr {[dict get $m3u yc] + $y}}]
r metal2 [dict get $m0 xc] [expr {[pady $m0 t] - 0.16}] [dict get $m3u xc] [expr {[pady $m0 t] + 0.16}]
set xMg [expr {[dict get $m0 rr] + $G / 2}]
v via2 $xMg [pady $m0 t]
v via2 $xMg [tmid $m0 $T4 2]
m3 $xMg [expr {[tmid $m0 $T4 2] - 0.2}] [expr {[pady $m0 t] + 0.2}]
set xMirV [expr {[dict get [lindex $mirn 1] rr] + $G / 2}]

# NMOS row tracks
set ccs [cols $c0]
set lastc [lindex [cols [lindex $casn 2]] end-1]
track $c0 $T4 0 [expr {[lindex $ccs 0] - 0.2}] [expr {[dict get $m3u rr] - 0.4}]
track $c0 $T4 1 [expr {[lindex $ccs 0] - 0.2}] [expr {[dict get $m3u rr] - 0.4}]
track $c0 $T4 2 [expr {[lindex $ccs 1] - 0.2}] [expr {[dict get $m3u rr] - 0.4}]
track $c0 $T4 3 [expr {[lindex [cols $xmr1] 0] - 0.2}] [expr {$lastc + 0.2}]
track $c0 $T4 3 [expr {[dict get $m0 rl] - 0.3}] [expr {[dict get $m3u rr] + 0.2}]

# PMOS rows: bias and logic, reset switch, cascodes; fold sources above

set y7 [expr {$y6 + 6.66 + $G}]
set x $xL
foreach {name kind w l nf e o g} {
    xmb5 P 2 1 1 bpc VDD bpc
    xmb6 P 7 0.5 1 bnc VDD bp
    xmb3 P 6 0.5 1 bp VDD bp
    xmi5 P 4 0.15 2 rsta VDD rstn
    xmi2 PH 4 0.15 4 rstn rstn_stack rst
    xmi3 PH 4 0.15 4 rstn_stack VDD idle
} {
    set u [small $name [set $kind] $x [expr {$y7 - $G - $w - 1.66}] $w $l $nf $e $o $g hi]
    set x [expr {[dict get $u rr] + 2.4}]
}

set xmr2 {}
foreach i {0 1} {
    set u [unit xmr2_$i $PL $x $y6 5 0.35 20]
    lappend xmr2 $u
    set x [expr {[dict get $u rr] + $G}]
}
set casp {}
foreach s {a b b a a b b a} i {0 1 2 3 4 5 6 7} {
    set u [unit xmc_$i $P $x $y6 5 0.5 20]
    dict set u side $s
    lappend casp $u
    set x [expr {[dict get $u rr] + $G}]
}
set fold {}
set x $xL
foreach s {a b b a a b b a a b b a} i {0 1 2 3 4 5 6 7 8 9 10 11} {
    set u [unit xmp_$i $P $x $y7 5 0.5 20]
    dict set u side $s
    lappend fold $u
    set x [expr {[dict get $u rr] + $G}]
}

foreach u $xmr2 {
    taps $u 0 {*}[band $T4 3]
    taps $u 1 {*}[band $T4 2]
    strap $u t
    strap $u b
    v via1 [dict get $u xc] [pady $u t] h
}
foreach u $casp {
    set a [expr {[dict get $u side] eq "a"}]
    taps $u 0 {*}[band $T4 [expr {$a ? 0 : 1}]]
    taps $u 1 {*}[band $T4 [expr {$a ? 2 : 3}]]
    strap $u t
    strap $u b
    v via1 [dict get $u xc] [pady $u t] h
}
foreach u $fold {
    taps $u 0 {*}[band $T3 2]
    taps $u 1 {*}[band $T3 [expr {[dict get $u side] eq "a" ? 0 : 1}]]
    strap $u t
    strap $u b
    v via1 [dict get $u xc] [pady $u t] h
    ringtap [dict get $u rl] {*}[lmap y [band $T3 2] {expr {[dict get $u yc] + $y}}]
}
set f0 [lindex $fold 0]
set fN [lindex $fold end]
ringtap [dict get $fN rr] {*}[lmap y [band $T3 2] {expr {[dict get $fN yc] + $y}}]

set p0 [lindex $xmr2 0]
set p1 [lindex $xmr2 1]
set k0 [lindex $casp 0]
set kN [lindex $casp end]
set gy [pady $p0 t]
r metal2 [dict get $p0 xc] [expr {$gy - 0.16}] [dict get $p1 xc] [expr {$gy + 0.16}]
r metal2 [dict get $k0 xc] [expr {$gy - 0.16}] [dict get $kN xc] [expr {$gy + 0.16}]
set gy7 [pady $f0 t]
r metal2 [dict get $f0 xc] [expr {$gy7 - 0.16}] [dict get $fN xc] [expr {$gy7 + 0.16}]

set pcs [cols $p0]
set kcs [cols $k0]
track $k0 $T4 0 [expr {[lindex $kcs 0] - 0.2}] [expr {[dict get $kN rr] - 0.4}]
track $k0 $T4 1 [expr {[lindex $kcs 0] - 0.2}] [expr {[dict get $kN rr] - 0.4}]
track $k0 $T4 2 [expr {[lindex $pcs 1] - 0.2}] [expr {[lindex [cols $p1] end-1] + 0.2}]
track $k0 $T4 2 [expr {[lindex $kcs 1] - 0.2}] [expr {[dict get $kN rr] - 0.4}]
track $k0 $T4 3 [expr {[lindex $pcs 0] - 0.2}] [expr {[dict get $kN rr] - 0.4}]
track $f0 $T3 0 [expr {[dict get $f0 rl] + 0.4}] [expr {[dict get $fN rr] - 0.4}]
track $f0 $T3 1 [expr {[dict get $f0 rl] + 0.4}] [expr {[dict get $fN rr] - 0.4}]
track $f0 $T3 2 [expr {[dict get $f0 rl] - 0.2}] [expr {[dict get $fN rr] + 0.2}]

# Vertical links between the rows

# fold nodes: pair drains, cascode sources, fold-source drains
foreach {xl i} [list $xF1 0 $xF2 1] {
    m3 $xl [expr {[tmid [lindex $pair 0] $T3 [expr {$i + 1}]] - 0.3}] [expr {[tmid $f0 $T3 $i] + 0.3}]
    v via2 $xl [tmid $k0 $T4 $i]
    v via2 $xl [tmid $f0 $T3 $i]
}
v via2 $xF1 [tmid [lindex $pair 10] $T3 1]
v via2 $xF2 [tmid [lindex $pair 10] $T3 2]

# mirror and out between the cascode rows
m3 $xMirV [expr {[tmid $c0 $T4 2] - 0.3}] [expr {[tmid $k0 $T4 2] + 0.3}]
v via2 $xMirV [tmid $c0 $T4 2]
v via2 $xMirV [tmid $k0 $T4 2]
m3 $xOutV [expr {[tmid $c0 $T4 3] - 0.3}] [expr {[tmid $k0 $T4 3] + 0.3}]
v via2 $xOutV [tmid $c0 $T4 3]
v via2 $xOutV [tmid $k0 $T4 3]

# sF between the reset switches
set xSfV [expr {[dict get $xmr1 xc] - 1.5}]
m3 $xSfV [expr {[tmid $xmr1 $T4 0] - 0.3}] [expr {[tmid $k0 $T4 2] + 0.3}]
v via2 $xSfV [tmid $xmr1 $T4 0]
v via2 $xSfV [tmid $k0 $T4 2]
hook sF $xSfV [tmid $xmr1 $T4 0] lo

# gate drops from the PMOS rows
set xRg [expr {[dict get $p0 rr] + $G / 2}]
v via2 $xRg $gy
hook rstn $xRg $gy hi
set xBp [expr {[dict get [lindex $fold 5] rl] - $G / 2}]
v via2 $xBp $gy7
hook bp $xBp $gy7 hi
set xBpc [expr {[dict get [lindex $fold 6] rl] - $G / 2}]
v via2 $xBpc $gy
hook bpc $xBpc $gy hi

# idle switch and left ports into the channel
hook sF $xSf $yx lo
hook idle $xIdle [pady $xml t] lo
hook ibn $xIbn 2.0 lo
hook rst $xRst 1.0 lo

# buses and their drops
set jump {idle 118.0 rst 119.0 rstn 120.0 rsta 121.0 bp 122.0 bpc 123.0 bnc 124.0}
foreach {net xj} $jump {
    hook $net $xj [dict get $busHi $net] lo
    hook $net $xj [dict get $busLo $net] hi
}
foreach h $hooks {
    lassign $h net x y side
    set yb [dict get [expr {$side eq "lo" ? $busLo : $busHi}] $net]
    m3 $x [expr {$y + ($y < $yb ? -0.2 : 0.2)}] [expr {$yb + ($y < $yb ? 0.2 : -0.2)}]
    v via2 $x $yb
    dict lappend span $side.$net $x
}
dict for {key xs} $span {
    lassign [split $key .] side net
    set yb [dict get [expr {$side eq "lo" ? $busLo : $busHi}] $net]
    m2 $yb [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
}

# Load capacitor: four 25 um units, bottom plates on VSS, top plates on out

set cx [expr {$W - 28.0}]
set cy 29.0
device xcl sky130_fd_pr__cap_mim_m3_1 [expr {$cx + 0.6}] [expr {$cy + 0.6}] w 25 l 25 nx 2 ny 2
r metal3 [expr {$cx - 27.46}] [expr {$cy - 26.0}] [expr {$cx + 27.46}] [expr {$cy + 26.0}]
r metal4 [expr {$cx - 15.02}] [expr {$cy + 26.5}] [expr {$cx - 14.5}] [expr {$cy + 28.1}]
r metal4 [expr {$cx + 13.04}] [expr {$cy + 26.5}] [expr {$cx + 13.56}] [expr {$cy + 28.1}]
r metal4 [expr {$cx - 15.02}] [expr {$cy + 27.3}] [expr {$cx + 13.56}] [expr {$cy + 28.1}]
v via3 [expr {$cx - 14.76}] [expr {$cy + 27.7}] h
r metal3 [expr {$xOut - 0.2}] [expr {$cy + 27.3}] [expr {$cx - 14.5}] [expr {$cy + 28.1}]
foreach dx {-20 0 20} {
    m3 [expr {$cx + $dx}] 0.7 [expr {$cy - 25.9}]
    v via2 [expr {$cx + $dx}] 0.9
}

# out lane: MIM, cascode rows and the bottom port
m3 $xOut 0 [expr {[tmid $k0 $T4 3] + 0.3}]
v via2 $xOut [tmid $k0 $T4 3]

# ibn, rst lanes
m3 $xIbn 0 [expr {[pady [lindex $tail 13] t] + 0.3}]
m3 $xRst 0 1.2

# Rails

r metal1 0 0 $W 1.8
r via1 0.5 0.5 [expr {$W - 0.5}] 1.3
set yT [expr {$y7 + 6.66 + 0.8}]
set xEnd [dict get [lindex $fold end] rr]
r metal1 0 $yT $W [expr {$yT + 1.8}]
r via1 0.5 [expr {$yT + 0.5}] [expr {$W - 0.5}] [expr {$yT + 1.3}]
foreach u [lrange $tail 0 12] {
    r metal1 [expr {[dict get $u xc] - 0.4}] 1.8 [expr {[dict get $u xc] + 0.4}] $yA
}
foreach u $fold {
    set xc [dict get $u xc]
    r metal1 [expr {$xc - 0.4}] [expr {$y7 + 6.66}] [expr {$xc + 0.4}] $yT
    m3 [expr {$xc + 3.0}] [expr {[tmid $u $T3 2] - 0.3}] [expr {$yT + 1.1}]
    v via2 [expr {$xc + 3.0}] [tmid $u $T3 2]
    v via2 [expr {$xc + 3.0}] [expr {$yT + 0.9}]
}

# metal1 between stacked rows joins their rings
r metal1 2.2 [expr {$yC + 13.14 + $G}] [dict get $m3u rr] $y5
r metal1 $xL [expr {$yA + 6.57}] [dict get [lindex $tail 12] rr] [expr {$yA + 6.57 + $G}]
r metal1 $xL [expr {$yC + 6.57}] $pairR [expr {$yC + 6.57 + $G}]
r metal1 $xL [expr {$y7 - $G}] $xEnd $y7

# one well under all PMOS rows
r nwell [expr {$xL - 0.3}] 56.9 [expr {$xEnd + 0.3}] [expr {$y7 + 6.66 + 0.3}]

# Ports

pin VSS metal2 0 0 $W 1.8
pin VDD metal2 0 $yT $W [expr {$yT + 1.8}]
pin inn metal2 0 [expr {$yInn - 0.2}] 1.0 [expr {$yInn + 0.2}]
m2 31.5 0 $xSf
v via2 $xSf 31.5
pin sF metal2 0 31.3 1.0 31.7
m2 33.0 0 $xIdle
v via2 $xIdle 33.0
pin idle metal2 0 32.8 1.0 33.2
foreach {name x} [list ibn $xIbn vcm $xVcm out $xOut rst $xRst] {
    pin $name metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0
}

save cvc_amp
writeall force
quit -noprompt
