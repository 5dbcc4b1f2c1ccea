# sw_cap: one capacitor's switch bank
source [file join [file dirname [info script]] lib.tcl]

# snapped, ordered rectangle (um)
proc box_um {layer x1 y1 x2 y2} {
    set a [expr {round(min($x1, $x2) * 200) / 200.0}]
    set b [expr {round(min($y1, $y2) * 200) / 200.0}]
    set c [expr {round(max($x1, $x2) * 200) / 200.0}]
    set d [expr {round(max($y1, $y2) * 200) / 200.0}]
    rect $layer $a $b $c $d
}

# kit device centred on (x, y)
proc place {name kind x y args} {
    device $name $kind 0 0 {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move [expr {round($x * 200 - ($x1 + $x2) / 2.0)}]i [expr {round($y * 200 - ($y1 + $y2) / 2.0)}]i
    select clear
}

# via1 column along a 0.23 um source or drain stripe
proc via1_bar {x y1 y2} {
    lassign [lsort -real [list $y1 $y2]] y1 y2
    box_um metal1 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
    box_um metal2 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
    box_um via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# via2 landing on the end of a metal2 stub. lib's via leaves 0.07 um of metal2
# past the cut there, under the 0.085 um end rule, so we lengthen the stub.
proc via2_at {x y} {
    via via2 $x $y
    box_um metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
}

# via array where two metal areas overlap, kept 0.1 um inside both
proc via_fill {kind x1 y1 x2 y2} {
    box_um $kind [expr {min($x1, $x2) + 0.1}] [expr {min($y1, $y2) + 0.1}] \
        [expr {max($x1, $x2) - 0.1}] [expr {max($y1, $y2) - 0.1}]
}

# metal1 gate stub down to a metal3 track. Magic will not stack via1 on via2, so
# via1 sits 0.5 um past the track, away from the source and drain jogs.
proc gate_drop {x y sign} {
    set y1 [expr {$y - $sign * 0.5}]
    via via1 $x $y1 h
    box_um metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $y1
    via2_at $x $y
}

# via2 columns on the stripes that carry no via1 in this band
proc band_via2 {x0 pitch count parity y1 y2 t1 t2} {
    for {set i 0} {$i <= $count} {incr i} {
        if {$i % 2 != $parity} continue
        set stripe [expr {$x0 + $i * $pitch}]
        if {$stripe - 0.18 < $t1 + 0.1 || $stripe + 0.18 > $t2 - 0.1} continue
        box_um via2 [expr {$stripe - 0.18}] [expr {$y1 + 0.1}] [expr {$stripe + 0.18}] [expr {$y2 - 0.1}]
    }
}

# fresh cell and devices
file delete -force sw_cap.mag {*}[glob -nocomplain sky130_fd_pr__*.mag]
load sw_cap

# floor plan
set unit_w 13.94
set unit_h 6.66
set edge 2.5
set gap 6.5
set width [expr {2 * $edge + 6 * $unit_w + $gap}]
set middle_x [expr {$width / 2.0}]
foreach k {1 2 3} {
    set col(d,$k) [expr {$edge + (3.5 - $k) * $unit_w}]
    set col(s,$k) [expr {$width - $col(d,$k)}]
}
set inward(d) 1
set inward(s) -1

# trunk columns, offsets from a column centre on the D side
set trunk_offset {force {-6.6 -2.6} sense {-2.2 -0.2} plate {0.2 6.6}}
proc trunk_x {side k which} {
    global col inward trunk_offset
    lassign [dict get $trunk_offset $which] a b
    set x1 [expr {$col($side,$k) + $inward($side) * $a}]
    set x2 [expr {$col($side,$k) + $inward($side) * $b}]
    return [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]]
}

# heights of the logic, bus and array bands, bottom up
set rail_h 1.2
set n_floor 1.0
set n_jog [expr {$n_floor + 6.57 + 0.4}]
set tracks {pd vdd_gate pdn pdx sel seln {a1 k1 short_stack} {a2 k2} request park
    onn on parkreq parkn shorton shortoff}
set track_pitch 0.8
set track0 [expr {$n_jog + 0.6}]
set i 0
foreach group $tracks {
    foreach net $group { set track_y($net) [expr {$track0 + $i * $track_pitch}] }
    incr i
}
set p_jog [expr {$track0 + ([llength $tracks] - 1) * $track_pitch + 0.6}]
set p_roof [expr {$p_jog + 0.4 + 6.66}]

set y [expr {$p_roof + 1.1}]
foreach {bus h} {vpark 0.8 sS 1.2 dS 1.2 sF 2.6 dF 2.6} {
    set bus_y($bus) [list $y [expr {$y + $h}]]
    set y [expr {$y + $h + 0.5}]
}
set trunk_floor $y
set onn_link [list [expr {$trunk_floor + 1.5}] [expr {$trunk_floor + 2.1}]]
set n_row_y [expr {$trunk_floor + 6.0}]
set array_floor [expr {$n_row_y + 3.285 + 1.2}]
for {set r 0} {$r < 6} {incr r} { set row($r) [expr {$array_floor + 3.33 + $r * $unit_h}] }
set header [list [expr {$row(5) + 3.6}] [expr {$row(5) + 6.6}]]
set height [expr {$row(5) + 8.5}]

# centre lines running up from the logic
set line_x(shortoff) [expr {$middle_x - 2.9}]
set line_x(shorton) [expr {$middle_x - 2.3}]
set line_x(on) [expr {$middle_x + 1.2}]
set line_x(onn) [expr {$middle_x + 2.0}]
set line_x(sel) [expr {$middle_x + 2.8}]
set line_x(pdx_d) 2.35
set line_x(pdx_s) [expr {$width - 2.35}]
set line_x(park) [expr {$width - 3.0}]
set line_x(parkn) [expr {$width - 3.7}]
set line_x(vpark) [expr {$width - 5.0}]

# switch arrays
set units(d,1) {force force force force force force}
set units(d,2) {force force force force force force}
set units(d,3) {force force force force sense sense}
set units(s,1) {force force force force force force}
set units(s,2) {sense sense sense sense sense sense}
set units(s,3) {- - - - sense sense}
set unit_name(d,force) XSD2
set unit_name(d,sense) XSD4
set unit_name(s,force) XSS2
set unit_name(s,sense) XSS4

foreach side {d s} {
    foreach k {1 2 3} {
        for {set r 0} {$r < 6} {incr r} {
            set type [lindex $units($side,$k) $r]
            if {$type eq "-"} continue
            set x $col($side,$k)
            set y $row($r)
            set name $unit_name($side,$type)
            set ties [expr {$r == 5 ? {viagt 100} : {}}]
            place ${name}_${k}_$r sky130_fd_pr__pfet_01v8_lvt $x $y w 5 l 0.35 nf 20 {*}$ties

            # plate on odd stripes above, bus on even stripes below
            for {set i 0} {$i <= 20} {incr i} {
                set stripe [expr {$x - 6.4 + 0.64 * $i}]
                if {$i % 2} {
                    via1_bar $stripe [expr {$y + 0.3}] [expr {$y + 2.2}]
                } else {
                    via1_bar $stripe [expr {$y - 2.2}] [expr {$y - 0.3}]
                }
            }
            box_um metal2 [expr {$x - 6.6}] [expr {$y + 0.12}] [expr {$x + 6.6}] [expr {$y + 2.38}]
            box_um metal2 [expr {$x - 6.6}] [expr {$y - 2.38}] [expr {$x + 6.6}] [expr {$y - 0.12}]
            lassign [trunk_x $side $k plate] t1 t2
            band_via2 [expr {$x - 6.4}] 0.64 20 0 [expr {$y + 0.12}] [expr {$y + 2.38}] $t1 $t2
            lassign [trunk_x $side $k $type] t1 t2
            band_via2 [expr {$x - 6.4}] 0.64 20 1 [expr {$y - 2.38}] [expr {$y - 0.12}] $t1 $t2
        }
    }
}

# gate straps between rows, per column so the park corner keeps its pads free
foreach side {d s} {
    for {set seam -1} {$seam <= 5} {incr seam} {
        foreach k {1 2 3} {
            set below [expr {$seam >= 0 && [lindex $units($side,$k) $seam] ne "-"}]
            set above [expr {$seam < 5 && [lindex $units($side,$k) [expr {$seam + 1}]] ne "-"}]
            if {!$below && !$above} continue
            set base [expr {$seam >= 0 ? $row($seam) : $row(0) - $unit_h}]
            set y1 [expr {$below ? $base + 2.705 : $base + 3.725}]
            set y2 [expr {$above ? $base + 3.955 : $base + 2.935}]
            set x1 [expr {$col($side,$k) - $unit_w / 2}]
            set x2 [expr {$col($side,$k) + $unit_w / 2}]
            if {$k == 1 && $side eq "d"} { set x2 [expr {$col(d,1) + 6.4}] }
            if {$k == 1 && $side eq "s"} { set x1 [expr {$col(s,1) - 6.4}] }
            if {$k == 3 && $side eq "d"} { set x1 [expr {$col(d,3) - 6.4}] }
            if {$k == 3 && $side eq "s"} { set x2 [expr {$col(s,3) + 6.4}] }
            box_um metal1 $x1 $y1 $x2 $y2
        }
    }
}

# onn spine at the boundary of the inner two columns
foreach side {d s} {
    set x [expr {$col($side,1) - $inward($side) * $unit_w / 2}]
    set onn_spine($side) $x
    box_um metal2 [expr {$x - 0.2}] [lindex $onn_link 0] [expr {$x + 0.2}] [expr {$row(5) + 2.935}]
    via via1 $x [expr {$row(0) - 2.82}] h
    for {set r 0} {$r < 6} {incr r} { via via1 $x [expr {$row($r) + 2.78}] h }
    via via1 $x [expr {[lindex $onn_link 0] + 0.3}] h
}
box_um metal1 [expr {$onn_spine(d) - 0.2}] [lindex $onn_link 0] [expr {$onn_spine(s) + 0.2}] [lindex $onn_link 1]

# n switches and clamps
set n_switches {
    d 1 XSD1 20 force
    d 2 XSD3 4 sense
    s 1 XSS1 20 force
    s 2 XSS3 16 sense
}
foreach {side k name nf type} $n_switches {
    set n_type($side,$k) $type
    set x $col($side,$k)
    place $name sky130_fd_pr__nfet_01v8_lvt $x $n_row_y w 5 l 0.15 nf $nf viagb 100
    for {set i 0} {$i <= $nf} {incr i} {
        set stripe [expr {$x + ($i - $nf / 2.0) * 0.48}]
        if {$i % 2} {
            via1_bar $stripe [expr {$n_row_y + 0.3}] [expr {$n_row_y + 2.2}]
        } else {
            via1_bar $stripe [expr {$n_row_y - 2.2}] [expr {$n_row_y - 0.3}]
        }
    }
    set half [expr {$nf * 0.24 + 0.2}]
    box_um metal2 [expr {$x - $half}] [expr {$n_row_y + 0.12}] [expr {$x + $half}] [expr {$n_row_y + 2.38}]
    box_um metal2 [expr {$x - $half}] [expr {$n_row_y - 2.38}] [expr {$x + $half}] [expr {$n_row_y - 0.12}]
    set x0 [expr {$x - $nf * 0.24}]
    lassign [trunk_x $side $k plate] t1 t2
    band_via2 $x0 0.48 $nf 0 [expr {$n_row_y + 0.12}] [expr {$n_row_y + 2.38}] $t1 $t2
    lassign [trunk_x $side $k $type] t1 t2
    band_via2 $x0 0.48 $nf 1 [expr {$n_row_y - 2.38}] [expr {$n_row_y - 0.12}] $t1 $t2
}

# on gate straps across both sides, joined in the middle
set strap_x1 [expr {$col(d,2) - 1.0}]
set strap_x2 [expr {$col(s,2) + 4.0}]
box_um metal1 $strap_x1 [expr {$n_row_y + 2.66}] $strap_x2 [expr {$n_row_y + 2.89}]
box_um metal1 $strap_x1 [expr {$n_row_y - 2.89}] $strap_x2 [expr {$n_row_y - 2.66}]
box_um metal1 [expr {$line_x(on) - 0.15}] [expr {$n_row_y - 2.89}] [expr {$line_x(on) + 0.15}] [expr {$n_row_y + 2.89}]
via via1 $line_x(on) $n_row_y v

# pd clamps, drain to the plate trunk and source to the VSS line
set clamp_y [expr {$n_row_y - 0.2}]
foreach {side name} {d XSG1 s XSG2} {
    set x [expr {$col($side,3) + $inward($side) * 3.0}]
    place $name sky130_fd_pr__nfet_01v8 $x $clamp_y w 5 l 0.15 nf 1 botc 0 viagb 100
    set drain [expr {$x - $inward($side) * 0.22}]
    set source [expr {$x + $inward($side) * 0.22}]
    via1_bar $drain [expr {$clamp_y - 1.0}] [expr {$clamp_y + 1.5}]
    box_um metal2 [expr {$drain - $inward($side) * 0.13}] [expr {$clamp_y - 1.03}] \
        [expr {$drain - $inward($side) * 0.75}] [expr {$clamp_y + 1.53}]
    via_fill via2 [expr {$drain - $inward($side) * 0.13}] [expr {$clamp_y - 1.03}] \
        [expr {$drain - $inward($side) * 0.75}] [expr {$clamp_y + 1.53}]
    box_um metal1 [expr {$source - 0.115}] [expr {$clamp_y - 3.13}] [expr {$source + 0.115}] [expr {$clamp_y - 2.6}]
    set pad_y [expr {$clamp_y + 2.62}]
    box_um metal1 $x [expr {$pad_y - 0.115}] $line_x(pdx_$side) [expr {$pad_y + 0.115}]
    via via1 $line_x(pdx_$side) $pad_y h
}

# n-row VSS line, tied to the edge straps
box_um metal1 1.3 [expr {$n_row_y - 3.5}] [expr {$width - 1.3}] [expr {$n_row_y - 3.17}]

# trunks, header and hops
set bus_of {d,force dF d,sense dS s,force sF s,sense sS}
foreach side {d s} {
    foreach k {1 2 3} {
        lassign [trunk_x $side $k plate] t1 t2
        box_um metal3 $t1 [expr {$n_row_y - 1.3}] $t2 [lindex $header 1]
        foreach type {force sense} {
            set top -1
            foreach r [lsearch -all $units($side,$k) $type] { set top $row($r) }
            if {[info exists n_type($side,$k)] && $n_type($side,$k) eq $type} { set top [expr {max($top, $n_row_y)}] }
            if {$top < 0} continue
            lassign [trunk_x $side $k $type] t1 t2
            box_um metal3 $t1 $trunk_floor $t2 $top
            lassign $bus_y([dict get $bus_of $side,$type]) b1 b2
            box_um metal2 $t1 $b1 $t2 [expr {$trunk_floor + 1.2}]
            via_fill via2 $t1 $trunk_floor $t2 [expr {$trunk_floor + 1.2}]
            via_fill via2 $t1 $b1 $t2 $b2
        }
    }
}
box_um metal3 [expr {$col(d,3) - 6.6}] [lindex $header 0] [expr {$col(d,1) + 6.6}] [lindex $header 1]
box_um metal3 [expr {$col(s,1) - 6.6}] [lindex $header 0] [expr {$col(s,3) + 6.6}] [lindex $header 1]

# D to S short in the middle
place XSK1 sky130_fd_pr__nfet_01v8_lvt $middle_x $row(0) w 5 l 0.15 nf 1 botc 0 viagb 100
place XSK2 sky130_fd_pr__pfet_01v8_lvt $middle_x $row(5) w 5 l 0.35 nf 2 viagt 100
set d_trunk [lindex [trunk_x d 1 plate] 1]
set s_trunk [lindex [trunk_x s 1 plate] 0]

# XSK1: D on the left stripe above, S on the right stripe below
set y $row(0)
via1_bar [expr {$middle_x - 0.22}] [expr {$y + 0.3}] [expr {$y + 2.0}]
box_um metal2 [expr {$middle_x - 0.09}] [expr {$y + 0.27}] [expr {$middle_x - 1.2}] [expr {$y + 2.03}]
via_fill via2 [expr {$middle_x - 0.35}] [expr {$y + 0.27}] [expr {$middle_x - 1.2}] [expr {$y + 2.03}]
box_um metal3 $d_trunk [expr {$y + 0.27}] [expr {$middle_x - 0.35}] [expr {$y + 2.03}]
via1_bar [expr {$middle_x + 0.22}] [expr {$y - 2.3}] [expr {$y - 0.6}]
box_um metal2 [expr {$middle_x + 0.09}] [expr {$y - 2.33}] [expr {$middle_x + 1.2}] [expr {$y - 0.57}]
via_fill via2 [expr {$middle_x + 0.35}] [expr {$y - 2.33}] [expr {$middle_x + 1.2}] [expr {$y - 0.57}]
box_um metal3 [expr {$middle_x + 0.35}] [expr {$y - 2.33}] $s_trunk [expr {$y - 0.57}]
set pad_y [expr {$y + 2.62}]
box_um metal1 $middle_x [expr {$pad_y - 0.115}] $line_x(shorton) [expr {$pad_y + 0.115}]
via via1 $line_x(shorton) $pad_y h
box_um metal2 [expr {$line_x(shorton) - 0.2}] $track_y(shorton) [expr {$line_x(shorton) + 0.2}] [expr {$pad_y + 0.16}]

# XSK1 body to the n-row VSS line
via via1 $middle_x [expr {$y - 3.13}] h
box_um metal2 [expr {$middle_x - 0.2}] [expr {$n_row_y - 3.5}] [expr {$middle_x + 0.2}] [expr {$y - 2.97}]
via via1 $middle_x [expr {$n_row_y - 3.335}] h

# XSK2: D on the middle stripe above, S on the outer stripes below
set y $row(5)
via1_bar $middle_x [expr {$y + 0.3}] [expr {$y + 1.4}]
box_um metal2 [expr {$middle_x - 0.4}] [expr {$y + 0.27}] [expr {$middle_x + 0.4}] [expr {$y + 3.0}]
via_fill via2 [expr {$middle_x - 0.4}] [expr {$y + 1.6}] [expr {$middle_x + 0.4}] [expr {$y + 3.0}]
box_um metal3 $d_trunk [expr {$y + 1.6}] [expr {$middle_x + 0.4}] [expr {$y + 3.0}]
foreach stripe [list [expr {$middle_x - 0.64}] [expr {$middle_x + 0.64}]] { via1_bar $stripe [expr {$y - 2.2}] [expr {$y - 0.3}] }
box_um metal2 [expr {$middle_x - 0.77}] [expr {$y - 2.23}] [expr {$middle_x + 0.77}] [expr {$y - 0.27}]
via_fill via2 [expr {$middle_x - 0.45}] [expr {$y - 2.23}] [expr {$middle_x + 0.45}] [expr {$y - 0.27}]
box_um metal3 [expr {$middle_x - 0.77}] [expr {$y - 2.23}] $s_trunk [expr {$y - 0.27}]
set pad_y [expr {$y + 2.78}]
box_um metal1 [expr {$middle_x + 0.475}] [expr {$y + 2.705}] $line_x(shortoff) [expr {$y + 2.935}]
box_um metal1 [expr {$middle_x - 0.475}] [expr {$y - 2.935}] [expr {$middle_x + 0.475}] [expr {$y - 2.705}]
via via1 $line_x(shortoff) $pad_y h
box_um metal2 [expr {$line_x(shortoff) - 0.2}] $track_y(shortoff) [expr {$line_x(shortoff) + 0.2}] [expr {$pad_y + 0.16}]

# park path in the empty corner
set corner $col(s,3)
set xsk4_x [expr {$corner - $unit_w / 2 + 1.71}]
set xsk4_y [expr {$row(3) - 0.6}]
set resistor_x [expr {$corner - 2.2}]
set xsk3_x [expr {$corner + 3.0}]
set resistor_y [expr {$row(0) + 8.75}]
set rest_y [expr {$row(0) - 1.0}]
place XSK4 sky130_fd_pr__pfet_01v8_lvt $xsk4_x $xsk4_y w 5 l 0.35 nf 2

# XSK4 guard ring and well joined to the array's
box_um locali [expr {$corner - $unit_w / 2 - 0.1}] [expr {$xsk4_y - 0.4}] [expr {$xsk4_x - 1.15}] [expr {$xsk4_y + 0.4}]
box_um nwell [expr {$xsk4_x - 1.475}] $xsk4_y [expr {$xsk4_x + 1.475}] $row(4)
place XRP sky130_fd_pr__res_high_po_0p35 $resistor_x $resistor_y l 17.5 guard 0
place XSK3 sky130_fd_pr__nfet_01v8_lvt $xsk3_x $row(0) w 5 l 0.15 nf 1 botc 0 viagb 100

# resistor ends: S up to the plate trunk, rest down to the switches
via via1 $resistor_x [expr {$resistor_y + 10.4}] v
box_um metal2 [expr {$resistor_x - 0.13}] [expr {$resistor_y + 9.4}] [expr {$resistor_x + 0.13}] [expr {$resistor_y + 10.4}]
via2_at $resistor_x [expr {$resistor_y + 9.4}]
via via1 $resistor_x $rest_y v

# rest: XSK4 middle stripe, resistor, XSK3 left stripe
set y $xsk4_y
via1_bar $xsk4_x [expr {$y - 2.2}] [expr {$y - 0.3}]
box_um metal2 [expr {$xsk4_x - 0.2}] [expr {$rest_y - 0.2}] [expr {$xsk4_x + 0.2}] [expr {$y - 0.3}]
box_um metal2 [expr {$xsk4_x - 0.2}] [expr {$rest_y - 0.2}] [expr {$xsk3_x - 0.22}] [expr {$rest_y + 0.2}]
via1_bar [expr {$xsk3_x - 0.22}] [expr {$rest_y - 0.4}] [expr {$rest_y + 0.4}]

# vpark: XSK4 outer stripes, XSK3 right stripe, down to the bus
foreach stripe [list [expr {$xsk4_x - 0.64}] [expr {$xsk4_x + 0.64}]] { via1_bar $stripe [expr {$y + 0.3}] [expr {$y + 2.2}] }
box_um metal2 [expr {$xsk4_x - 0.77}] [expr {$y + 0.27}] [expr {$xsk4_x + 0.77}] [expr {$y + 2.23}]
box_um metal2 [expr {$xsk4_x + 0.77}] [expr {$y + 0.27}] [expr {$line_x(vpark) + 0.2}] [expr {$y + 0.8}]
box_um metal2 [expr {$line_x(vpark) - 0.2}] [lindex $bus_y(vpark) 0] [expr {$line_x(vpark) + 0.2}] [expr {$y + 0.8}]
via2_at $line_x(vpark) [expr {[lindex $bus_y(vpark) 0] + 0.4}]
via1_bar [expr {$xsk3_x + 0.22}] [expr {$row(0) - 0.4}] [expr {$row(0) + 0.4}]
box_um metal2 [expr {$xsk3_x + 0.22}] [expr {$row(0) - 0.43}] $line_x(vpark) [expr {$row(0) + 0.43}]

# gates: parkn on XSK4's top pads, park on XSK3
set pad_y [expr {$y + 2.82}]
box_um metal1 [expr {$xsk4_x - 0.475}] [expr {$pad_y - 0.115}] $line_x(parkn) [expr {$pad_y + 0.115}]
box_um metal1 [expr {$xsk4_x - 0.475}] [expr {$y - 2.935}] [expr {$xsk4_x + 0.475}] [expr {$y - 2.705}]
via via1 $line_x(parkn) $pad_y h
set pad_y [expr {$row(0) + 2.62}]
box_um metal1 $xsk3_x [expr {$pad_y - 0.115}] $line_x(park) [expr {$pad_y + 0.115}]
via via1 $line_x(park) $pad_y h

# XSK3 body to the n-row VSS line
via via1 $xsk3_x [expr {$row(0) - 3.13}] h
box_um metal2 [expr {$xsk3_x - 0.2}] [expr {$n_row_y - 3.5}] [expr {$xsk3_x + 0.2}] [expr {$row(0) - 2.97}]
via via1 $xsk3_x [expr {$n_row_y - 3.335}] h

# select logic
# name model w (or nf for a fingered device) left right gate, p devices hang from the VDD line
set p_block_a {
    XMH1 pfet_01v8_hvt 16 VDD vdd_gate pd
    XMA8 pfet_01v8 16 VDD onn request
    XMA10a pfet_01v8 5 vdd_gate on onn
    XMA10b pfet_01v8 5 vdd_gate on onn
    XMA10c pfet_01v8 5 vdd_gate on onn
    XMA10d pfet_01v8 5 vdd_gate on onn
    XML6 pfet_01v8 4 VDD pdx pdn
    XMA1 pfet_01v8 3 vdd_gate a1 seln
    XMA2 pfet_01v8 3 a1 a2 pd
    XMA3 pfet_01v8 3 a2 request park
    XMK1 pfet_01v8 3 vdd_gate k1 sel
    XMK2 pfet_01v8 3 k1 k2 pd
    XMK3 pfet_01v8 3 k2 parkreq on
    XMS1 pfet_01v8 1 VDD shorton parkn
    XMS2 pfet_01v8 1 VDD shorton pdn
}
set p_block_b {
    XML4 pfet_01v8 2 vdd_gate pdn pd
    XML2 pfet_01v8 2 VDD seln sel
    XMK8 pfet_01v8 2 VDD parkn parkreq
    XMK10 pfet_01v8 2 vdd_gate park parkn
    XMS5 pfet_01v8 2 vdd_gate shortoff shorton
}
set n_block {
    XMA7 nfet_01v8 8 VSS onn request
    XMA9 nfet_01v8 2 VSS on onn
    XML3 nfet_01v8 1 VSS pdn pd
    XML1 nfet_01v8 1 VSS seln sel
    XMA4 nfet_01v8 1 VSS request seln
    XMA5 nfet_01v8 1 VSS request pd
    XMA6 nfet_01v8 1 VSS request park
    XMK4 nfet_01v8 1 VSS parkreq sel
    XMK5 nfet_01v8 1 VSS parkreq pd
    XMK6 nfet_01v8 1 VSS parkreq on
    XMK7 nfet_01v8 1 VSS parkn parkreq
    XMK9 nfet_01v8 1 VSS park parkn
    XMS3 nfet_01v8 1 short_stack shorton parkn
    XMS4 nfet_01v8 1 VSS short_stack pdn
    XMS6 nfet_01v8 1 VSS shortoff shorton
    XML5 nfet_01v8 2 VSS pdx pdn
}
set fingered {XMH1 XMA8 XMA7 XMA9}

# every stub landing, per net, for the track extents
proc land {net x} {
    global landing
    lappend landing($net) $x
}

# one device row; sign 1 for p (hanging down), -1 for n (standing up).
# Only devices of one shape abut: their guard contacts line up, other pairs clash
# on licon spacing, so a new shape starts 0.5 um further on.
proc logic_row {list x0 sign} {
    global fingered p_roof n_floor p_jog n_jog track_y
    set x $x0
    set shape ""
    foreach {name model size left right gate} $list {
        set this [list [expr {$name in $fingered}] $size]
        if {$shape ne "" && $this ne $shape} { set x [expr {$x + 0.5}] }
        set shape $this
        set rail [expr {$sign > 0 ? "VDD" : "VSS"}]
        if {$name in $fingered} {
            set nf $size
            set half_w [expr {0.57 + 0.24 * $nf}]
            set half_h [expr {$sign > 0 ? 3.33 : 3.285}]
            set pad1 [expr {$sign > 0 ? 2.705 : 2.66}]
            set pad2 [expr {$sign > 0 ? 2.935 : 2.89}]
        } else {
            set half_w 0.79
            set half_h [expr {$size / 2.0 + ($sign > 0 ? 0.655 : 0.63)}]
        }
        set cx [expr {$x + $half_w}]
        set cy [expr {$sign > 0 ? $p_roof - $half_h : $n_floor + $half_h}]
        if {$name in $fingered} {
            set ties [expr {$sign > 0 ? {viagt 100} : {viagb 100}}]
            place $name sky130_fd_pr__$model $cx $cy w 5 l 0.15 nf $nf {*}$ties
        } else {
            set ties [expr {$sign > 0 ? {topc 0 viagt 100} : {botc 0 viagb 100}}]
            place $name sky130_fd_pr__$model $cx $cy w $size l 0.15 nf 1 {*}$ties
        }

        if {$name in $fingered} {
            # rail band and drain band
            set edge_y [expr {$sign > 0 ? $p_roof : $n_floor}]
            set band_x [expr {$nf * 0.24 + 0.2}]
            for {set i 0} {$i <= $nf} {incr i} {
                set stripe [expr {$cx + ($i - $nf / 2.0) * 0.48}]
                if {$i % 2} {
                    via1_bar $stripe [expr {$cy - $sign * 2.2}] [expr {$cy - $sign * 0.35}]
                } else {
                    via1_bar $stripe [expr {$cy + $sign * 0.35}] [expr {$cy + $sign * 2.2}]
                }
            }
            box_um metal2 [expr {$cx - $band_x}] [expr {$cy + $sign * 0.15}] [expr {$cx + $band_x}] [expr {$edge_y + $sign * 0.45}]
            via_fill via1 [expr {$cx - $band_x}] [expr {$edge_y - $sign * 0.2}] [expr {$cx + $band_x}] [expr {$edge_y + $sign * 0.45}]
            box_um metal2 [expr {$cx - $band_x}] [expr {$cy - $sign * 0.15}] [expr {$cx + $band_x}] [expr {$cy - $sign * 2.38}]
            set drain_x [expr {$cx + $half_w - 0.9}]
            box_um metal2 [expr {$drain_x - 0.2}] [expr {$cy - $sign * 2.38}] [expr {$drain_x + 0.2}] $track_y($right)
            via2_at $drain_x $track_y($right)
            land $right $drain_x

            # gate pads alternate; join both straps at the left edge
            set left_x [expr {$cx - $half_w}]
            set last [expr {$cx + ($nf - 1) * 0.24 + 0.145}]
            box_um metal1 [expr {$left_x - 0.115}] [expr {$cy + $pad1}] $last [expr {$cy + $pad2}]
            box_um metal1 [expr {$left_x - 0.115}] [expr {$cy - $pad2}] $last [expr {$cy - $pad1}]
            box_um metal1 [expr {$left_x - 0.115}] [expr {$cy - $pad2}] [expr {$left_x + 0.115}] [expr {$cy + $pad2}]
            set gate_x [expr {$left_x + 0.6}]
            box_um metal1 [expr {$gate_x - 0.145}] [expr {$cy - $sign * $pad1}] [expr {$gate_x + 0.145}] [expr {$track_y($gate) - $sign * 0.5}]
            gate_drop $gate_x $track_y($gate) $sign
            land $gate $gate_x
        } else {
            set stripe_lo [expr {$sign > 0 ? $cy - $half_h + 0.835 : $cy - $half_h + 0.475}]
            set stripe_hi [expr {$sign > 0 ? $cy + $half_h - 0.475 : $cy + $half_h - 0.835}]
            foreach net [list $left $right] side {-1 1} {
                set stripe [expr {$cx + $side * 0.22}]
                if {$net eq $rail} {
                    # rail stripe straight into the guard strap
                    if {$sign > 0} {
                        box_um metal1 [expr {$stripe - 0.115}] $stripe_hi [expr {$stripe + 0.115}] [expr {$cy + $half_h}]
                    } else {
                        box_um metal1 [expr {$stripe - 0.115}] [expr {$cy - $half_h}] [expr {$stripe + 0.115}] $stripe_lo
                    }
                    continue
                }
                via1_bar $stripe [expr {$stripe_lo + 0.15}] [expr {$stripe_hi - 0.15}]
                set jog [expr {$sign > 0 ? $p_jog : $n_jog}]
                set landing_x [expr {$cx + $side * 0.5}]
                set from [expr {$sign > 0 ? $stripe_hi - 0.15 : $stripe_lo + 0.15}]
                box_um metal2 [expr {$stripe - 0.13}] $from [expr {$stripe + 0.13}] $jog
                box_um metal2 [expr {$stripe - $side * 0.13}] [expr {$jog - 0.13}] [expr {$landing_x + $side * 0.13}] [expr {$jog + 0.13}]
                box_um metal2 [expr {$landing_x - 0.13}] [expr {$jog + $sign * 0.13}] [expr {$landing_x + 0.13}] $track_y($net)
                via2_at $landing_x $track_y($net)
                land $net $landing_x
            }
            # gate pad on the channel side
            set pad [expr {$cy - $sign * ($half_h - 0.5)}]
            box_um metal1 [expr {$cx - 0.145}] $pad [expr {$cx + 0.145}] [expr {$track_y($gate) - $sign * 0.5}]
            gate_drop $cx $track_y($gate) $sign
            land $gate $cx
        }
        set x [expr {$x + 2 * $half_w}]
    }
    return $x
}

set start_b [expr {$middle_x + 3.5}]
set end_a [logic_row $p_block_a 2.9 1]
set end_b [logic_row $p_block_b $start_b 1]
logic_row $n_block [expr {$end_b + 0.45}] -1

# one well over each p group, so short devices leave no notches
foreach {x1 x2} [list 2.9 $end_a $start_b $end_b] {
    box_um nwell [expr {$x1 - 0.265}] [expr {$p_roof - 6.925}] [expr {$x2 + 0.265}] [expr {$p_roof + 0.265}]
}

# lines between the channel and the rest of the cell
foreach {line net top} [list \
        pdx_d pdx [expr {$clamp_y + 2.78}] \
        pdx_s pdx [expr {$clamp_y + 2.78}] \
        park park [expr {$row(0) + 2.78}] \
        parkn parkn [expr {$row(3) + 2.98}] \
        on on [expr {$n_row_y + 0.3}] \
        onn onn [lindex $onn_link 1]] {
    box_um metal2 [expr {$line_x($line) - 0.2}] $track_y($net) [expr {$line_x($line) + 0.2}] $top
    via2_at $line_x($line) $track_y($net)
    land $net $line_x($line)
}
via via1 $line_x(onn) [expr {[lindex $onn_link 0] + 0.3}] h
foreach net {shorton shortoff} {
    via2_at $line_x($net) $track_y($net)
    land $net $line_x($net)
}
foreach net {sel on} {
    box_um metal2 [expr {$line_x($net) - 0.2}] 0 [expr {$line_x($net) + 0.2}] $track_y($net)
    via2_at $line_x($net) $track_y($net)
    land $net $line_x($net)
}
land pd 0
land pd $width

# channel tracks
foreach net [array names landing] {
    set points [lsort -real $landing($net)]
    set x1 [expr {max(0, [lindex $points 0] - 0.3)}]
    set x2 [expr {min($width, [lindex $points end] + 0.3)}]
    box_um metal3 $x1 [expr {$track_y($net) - 0.2}] $x2 [expr {$track_y($net) + 0.2}]
}

# power
box_um metal1 0 0 $width $rail_h
box_um metal1 0 [expr {$p_roof - 0.2}] $width [expr {$p_roof + 0.5}]
box_um metal1 0 [expr {$row(5) + 3.215}] $width $height
box_um metal2 0 [expr {$height - 1.5}] $width $height
via_fill via1 0 [expr {$height - 1.5}] $width $height
foreach x0 [list 0 [expr {$width - 1.0}]] {
    box_um metal1 $x0 [expr {$p_roof - 0.2}] [expr {$x0 + 1.0}] $height
}
foreach x0 [list 0 [expr {$width - 1.8}]] {
    box_um metal2 $x0 0 [expr {$x0 + 1.8}] [expr {$n_row_y - 3.17}]
    via_fill via1 [expr {$x0 + 0.1}] 0.1 [expr {$x0 + 1.7}] [expr {$rail_h - 0.1}]
}
via via1 1.55 [expr {$n_row_y - 3.335}] h
via via1 [expr {$width - 1.55}] [expr {$n_row_y - 3.335}] h

# ports
pin VDD metal1 0 [expr {$height - 1.5}] $width $height
pin VSS metal1 0 0 $width $rail_h
foreach bus {dF dS sF sS vpark} {
    lassign $bus_y($bus) b1 b2
    pin $bus metal3 0 $b1 $width $b2
}
pin pd metal3 0 [expr {$track_y(pd) - 0.2}] $width [expr {$track_y(pd) + 0.2}]
pin D metal3 [expr {$col(d,2) - 2.0}] [lindex $header 1] [expr {$col(d,2) + 2.0}] $height
pin S metal3 [expr {$col(s,2) - 2.0}] [lindex $header 1] [expr {$col(s,2) + 2.0}] $height
pin sel metal2 [expr {$line_x(sel) - 0.2}] 0 [expr {$line_x(sel) + 0.2}] $rail_h
pin on metal2 [expr {$line_x(on) - 0.2}] 0 [expr {$line_x(on) + 0.2}] $rail_h

puts [format "sw_cap %.2f x %.2f um" $width $height]
select top cell
save sw_cap
writeall force
quit -noprompt
