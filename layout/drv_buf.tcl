# drv_buf layout
source [file join [file dirname [info script]] lib.tcl]

# start clean: load would bring back a stale drv_buf.mag with its old devices
foreach f [concat drv_buf.mag [glob -nocomplain sky130_fd_pr__*.mag]] {
    file delete -force $f
}
load drv_buf

# floorplan
set mim_x 1.0
set mim_y 4.0
set ncol 8
set nrow 22
set device_x 272.0
set channel_x 328.0
set cursor_y 538.0
set widen {dF}

# channel tracks: name and half width, left to right
set tracks {
    dF 1.5 vdd_drive 1.5 VDD 1.5 VSS 1.5
    gp 0.25 gq 0.25 gn 0.25 bp 0.25 tail 0.25 ref 0.25 dS 0.25 idle 0.25
    cm 0.25 cmn 0.25 upn 0.25 dnn 0.25 idle_2 0.25 on_off 0.25 on_ref 0.25 on_x 0.25
    up 0.25 dn 0.25 vhi 0.25 vlo 0.25 vcm 0.25 ibn 0.25 pd 0.25
}
set x $channel_x
foreach {net half} $tracks {
    set x [expr {$x + $half}]
    set track_x($net) $x
    set track_half($net) $half
    set span($net) {}
    set x [expr {$x + $half + ($half > 1 ? 1.0 : 0.5)}]
}
set right [expr {$x + 1.0}]

# track taps
proc mark {net args} {
    global span
    lappend span($net) {*}$args
}

# via2 onto a track: one cut on a narrow track, a cut area on a wide one or a strap
proc tap_m2 {net y1 y2} {
    global track_x track_half
    if {$y2 - $y1 < 0.28 && $track_half($net) < 1} {
        set yc [expr {($y1 + $y2) / 2}]
        via via2 $track_x($net) $yc h
        mark $net [expr {$yc - 0.34}] [expr {$yc + 0.34}]
        return
    }
    set cut [expr {$track_half($net) > 1 ? $track_half($net) - 0.12 : 0.14}]
    rect via2 [expr {$track_x($net) - $cut}] $y1 [expr {$track_x($net) + $cut}] $y2
    mark $net [expr {$y1 - 0.2}] [expr {$y2 + 0.2}]
}

proc tap_m1 {net y} {
    global track_x track_half
    set pad [expr {max($track_half($net), 0.19)}]
    via via1 $track_x($net) $y v
    rect metal2 [expr {$track_x($net) - $pad}] [expr {$y - 0.16}] [expr {$track_x($net) + $pad}] [expr {$y + 0.16}]
    tap_m2 $net [expr {$y - 0.14}] [expr {$y + 0.14}]
}

proc track_end {net} {
    global track_x track_half
    expr {$track_x($net) + $track_half($net)}
}

# alternating region nets, n+1 of them starting with a
proc alternate {n a b} {
    set r {}
    for {set i 0} {$i <= $n} {incr i} {
        lappend r [expr {$i % 2 ? $b : $a}]
    }
    return $r
}

# a kit MOS array at the cursor, wired to the channel tracks
# regions and gates give the nets per row, diffusions first; one gate net means all
# fingers. A diffusion on the gate net is tied down to the bottom pad row (a diode),
# and a gate named dummy to the outer diffusion beside it.
proc fet {name kind w l nf m regions gates {after 3.0}} {
    global device_x cursor_y widen
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    set is_p [string match *pfet* $kind]
    set guard [expr {$is_p ? "VDD" : "VSS"}]

    # the generator's geometry: pad row offset, finger and row pitch, guard ring size
    set pad_offset [expr {$is_p ? 0.32 : 0.275}]
    set dx [expr {($nf > 1 ? max($l, 0.19) : $l) + 0.29}]
    set dy [expr {$w + 2*$pad_offset + 0.54}]
    set ring_w [expr {$nf*$dx + 1.14}]
    set ring_h [expr {$m*$dy + 0.48}]
    set x $device_x
    set y [expr {$cursor_y - $ring_h}]
    set cursor_y [expr {$y - $after}]
    device $name $kind $x $y w $w l $l nf $nf m $m guard 1 viagt 100 viagb 100
    set cx [expr {$x + $ring_w/2}]
    set cy [expr {$y + $ring_h/2}]
    set staggered [expr {$nf > 1 && $l < 0.26}]
    set pad_w [expr {max($l - 0.16, 0.17) + 0.12}]
    if {[llength $regions] == 1} {set regions [lrepeat $m [lindex $regions 0]]}
    if {[llength [lindex $gates 0]] == 1} {set gates [lrepeat $m [lrepeat $nf $gates]]}
    if {[llength $gates] < $m} {set gates [lrepeat $m [lindex $gates 0]]}
    set uniform [expr {[llength [lsort -unique [concat {*}$gates]]] == 1}]

    # guard tie
    set gy [expr {$is_p ? $y + $ring_h : $y}]
    rect metal1 [expr {$x + $ring_w - 0.5}] [expr {$gy - 0.115}] [track_end $guard] [expr {$gy + 0.115}]
    tap_m1 $guard $gy

    for {set r 0} {$r < $m} {incr r} {
        set row_y [expr {$cy + ($r - ($m - 1)/2.0)*$dy}]
        set row_regions [lindex $regions $r]
        set row_gates [lindex $gates $r]

        # pads
        array unset pad_net
        array unset pad_xs
        for {set j 0} {$j < $nf} {incr j} {
            set gate [lindex $row_gates $j]
            set gate_x [expr {$cx + ($j - ($nf - 1)/2.0)*$dx}]
            if {$staggered} {
                set sides [expr {($j + $r) % 2 ? "t" : "b"}]
            } else {
                set sides {b t}
            }
            if {$gate eq "dummy"} {
                set s [expr {$r == 0 ? "b" : "t"}]
                if {$staggered} {set s $sides}
                set strip_x [expr {$gate_x + ($j == 0 ? -$dx/2 : $dx/2)}]
                set pad_y [expr {$s eq "b" ? $row_y - $w/2 - $pad_offset : $row_y + $w/2 + $pad_offset}]
                set strip_end [expr {$s eq "b" ? $row_y - $w/2 + 0.1 : $row_y + $w/2 - 0.1}]
                rect metal1 [expr {min($gate_x - $pad_w/2, $strip_x - 0.115)}] [expr {$pad_y - 0.115}] \
                    [expr {max($gate_x + $pad_w/2, $strip_x + 0.115)}] [expr {$pad_y + 0.115}]
                rect metal1 [expr {$strip_x - 0.115}] [expr {min($pad_y, $strip_end)}] [expr {$strip_x + 0.115}] [expr {max($pad_y, $strip_end)}]
                continue
            }
            set used ""
            foreach s $sides {
                if {![info exists pad_net($s)] || $pad_net($s) eq $gate} {
                    set pad_net($s) $gate
                    lappend pad_xs($s) $gate_x
                    set used $s
                    break
                }
            }

            # a pad left open is under the metal1 minimum area: grow it outwards
            foreach s $sides {
                if {$s eq $used} continue
                if {$s eq "b"} {
                    set pad_y [expr {$row_y - $w/2 - $pad_offset}]
                    rect metal1 [expr {$gate_x - $pad_w/2}] [expr {$pad_y - 0.195}] [expr {$gate_x + $pad_w/2}] [expr {$pad_y + 0.115}]
                } else {
                    set pad_y [expr {$row_y + $w/2 + $pad_offset}]
                    rect metal1 [expr {$gate_x - $pad_w/2}] [expr {$pad_y - 0.115}] [expr {$gate_x + $pad_w/2}] [expr {$pad_y + 0.195}]
                }
            }
        }

        # diode regions
        set strip0 [expr {$cx - $nf/2.0*$dx}]
        set bar_x [expr {[info exists pad_xs(b)] ? [lindex $pad_xs(b) 0] - $pad_w/2 : 0}]
        for {set i 0} {$i <= $nf} {incr i} {
            if {[info exists pad_net(b)] && [lindex $row_regions $i] eq $pad_net(b) && $uniform} {
                set strip_x [expr {$strip0 + $i*$dx}]
                set pad_y [expr {$row_y - $w/2 - $pad_offset}]
                rect metal1 [expr {$strip_x - 0.115}] [expr {$pad_y - 0.115}] [expr {$strip_x + 0.115}] [expr {$row_y - $w/2 + 0.1}]
                set bar_x [expr {min($bar_x, $strip_x - 0.115)}]
                lset row_regions $i ""
            }
        }

        # gate bars
        foreach s {b t} {
            if {![info exists pad_net($s)]} continue
            set gate $pad_net($s)
            set pad_y [expr {$s eq "b" ? $row_y - $w/2 - $pad_offset : $row_y + $w/2 + $pad_offset}]
            set x1 [expr {[lindex $pad_xs($s) 0] - $pad_w/2}]
            if {$s eq "b"} {set x1 [expr {min($x1, $bar_x)}]}
            if {$uniform} {
                rect metal1 $x1 [expr {$pad_y - 0.115}] [track_end $gate] [expr {$pad_y + 0.115}]
                tap_m1 $gate $pad_y
            } else {
                rect metal2 [expr {$x1 - 0.1}] [expr {$pad_y - 0.16}] [track_end $gate] [expr {$pad_y + 0.16}]
                foreach gate_x $pad_xs($s) {
                    via via1 $gate_x $pad_y h
                }
                tap_m2 $gate [expr {$pad_y - 0.13}] [expr {$pad_y + 0.13}]
            }
        }

        # diffusion straps
        set nets {}
        foreach n $row_regions {
            if {$n ne "" && $n ni $nets} {lappend nets $n}
        }
        set k [llength $nets]
        if {$k == 0} continue
        set band [expr {($w - 0.06 - ($k - 1)*0.2) / $k}]
        set b 0
        foreach n $nets {
            set cut_y2 [expr {$row_y + $w/2 - 0.03 - $b*($band + 0.2)}]
            set cut_y1 [expr {$cut_y2 - $band}]
            set y1 $cut_y1
            set y2 $cut_y2
            if {$n in $widen && $uniform && $m == 1} {
                if {$b == 0} {set y2 [expr {$y + $ring_h - 0.3}]}
                if {$b == $k - 1} {set y1 [expr {$y + 0.3}]}
            }
            set xs {}
            for {set i 0} {$i <= $nf} {incr i} {
                if {[lindex $row_regions $i] eq $n} {lappend xs [expr {$strip0 + $i*$dx}]}
            }
            rect metal2 [expr {[lindex $xs 0] - 0.16}] $y1 [track_end $n] $y2
            foreach strip_x $xs {
                rect metal1 [expr {$strip_x - 0.13}] [expr {$cut_y1 - 0.03}] [expr {$strip_x + 0.13}] [expr {$cut_y2 + 0.03}]
                rect via1 [expr {$strip_x - 0.13}] $cut_y1 [expr {$strip_x + 0.13}] $cut_y2
            }
            tap_m2 $n $y1 $y2
            incr b
        }
    }
}

# a port on the right edge, carried in metal2 from its track across the channel
proc edge_pin {net size} {
    global cursor_y right track_x track_half
    set y2 [expr {$cursor_y - 0.5}]
    set y1 [expr {$y2 - $size}]
    set cursor_y [expr {$y1 - 0.5 - 3.0}]
    rect metal2 [expr {$track_x($net) - $track_half($net)}] $y1 $right $y2
    tap_m2 $net $y1 $y2
    pin $net metal2 [expr {$right - 1.0}] $y1 $right $y2
}

# header, in two halves: as one block of six rows its middle fingers would sit out
# of the 15 um latch-up reach of the guard ring
foreach part {a b} {
    fet xmh1$part sky130_fd_pr__pfet_01v8_hvt 5 0.15 100 3 [list [alternate 100 VDD vdd_drive]] pd
}

# class-AB output, each with its copy as the first finger
fet xmp3 sky130_fd_pr__pfet_01v8 4 0.15 33 1 [list [concat gp [alternate 32 vdd_drive dF]]] gp 1.0
edge_pin dF 3.0
fet xmn3 sky130_fd_pr__nfet_01v8 4 0.15 33 1 [list [concat gn [alternate 32 VSS dF]]] gn
fet xmr sky130_fd_pr__nfet_01v8_lvt 5 0.15 1 1 {{dS dF}} idle 1.0
edge_pin dS 0.5

# copy mirror gq: XMP4 and XMP5 interdigitated, one dummy at each end
set regions {VDD}
for {set i 1} {$i <= 17} {incr i} {
    lappend regions [expr {$i % 2 ? "VDD" : ($i % 4 == 2 ? "gq" : "gn")}]
}
lappend regions VDD
fet xmp45 sky130_fd_pr__pfet_01v8 5 0.25 18 1 [list $regions] [list [concat dummy [lrepeat 16 gq] dummy]]

# bias mirror on bp
fet xmp2 sky130_fd_pr__pfet_01v8 2 1 16 2 [list [alternate 16 vdd_drive gp]] bp
fet xmb3 sky130_fd_pr__pfet_01v8 2 1 4 1 [list [alternate 4 vdd_drive bp]] bp
fet xml10 sky130_fd_pr__pfet_01v8 2 0.15 1 1 {{vdd_drive cmn}} cm

# input pair: common centroid in two rows, dummies at the row ends
set pair_regions {}
set pair_gates {}
foreach flip {0 1} {
    set regions {tail tail}
    set gate_row {dummy}
    for {set u 0} {$u < 20} {incr u} {
        set is_xm1 [expr {(($u % 4 == 0 || $u % 4 == 3) ? 1 : 0) ^ $flip}]
        lappend regions [expr {$is_xm1 ? "gp" : "gq"}] tail
        lappend gate_row {*}[lrepeat 2 [expr {$is_xm1 ? "ref" : "dS"}]]
    }
    lappend regions tail
    lappend gate_row dummy
    lappend pair_regions $regions
    lappend pair_gates $gate_row
}
fet xm12 sky130_fd_pr__nfet_01v8_lvt 5 0.5 42 2 $pair_regions $pair_gates

# tail and the ibn mirror
fet xmt sky130_fd_pr__nfet_01v8 2 1 40 2 [list [alternate 40 VSS tail]] ibn
fet xmn2 sky130_fd_pr__nfet_01v8 2 1 16 2 [list [alternate 16 VSS gn]] ibn
fet xmb2 sky130_fd_pr__nfet_01v8 2 1 4 1 [list [alternate 4 VSS bp]] ibn
fet xmb1 sky130_fd_pr__nfet_01v8 2 1 2 1 [list [alternate 2 VSS ibn]] ibn

# reference selectors and level logic, p side
fet xms24 sky130_fd_pr__pfet_01v8_lvt 5 0.35 2 1 {{vhi ref vlo}} {{upn dnn}}
fet xms6 sky130_fd_pr__pfet_01v8_lvt 5 0.35 1 1 {{ref vcm}} cmn
fet xml2 sky130_fd_pr__pfet_01v8 2 0.15 1 1 {{VDD upn}} up
fet xml4 sky130_fd_pr__pfet_01v8 2 0.15 1 1 {{VDD dnn}} dn
fet xml56 sky130_fd_pr__pfet_01v8 3 0.15 2 1 {{VDD {} cm}} {{up dn}}

# idle NOR3, p side
fet xmi12 sky130_fd_pr__pfet_01v8 3 0.15 2 1 {{VDD {} idle_2}} {{on_off on_ref}}
fet xmi3 sky130_fd_pr__pfet_01v8 3 0.15 1 1 {{idle_2 idle}} on_x
edge_pin on_off 0.5
edge_pin on_ref 0.5
edge_pin on_x 0.5
edge_pin idle 0.5

# idle NOR3, n side
fet xmi45 sky130_fd_pr__nfet_01v8 1 0.15 2 1 {{VSS idle VSS}} {{on_off on_ref}}
fet xmi6 sky130_fd_pr__nfet_01v8 1 0.15 1 1 {{idle VSS}} on_x

# reference selectors and level logic, n side
fet xms13 sky130_fd_pr__nfet_01v8_lvt 5 0.15 2 1 {{vhi ref vlo}} {{up dn}}
fet xms5 sky130_fd_pr__nfet_01v8_lvt 5 0.15 1 1 {{ref vcm}} cm
fet xml1 sky130_fd_pr__nfet_01v8 1 0.15 1 1 {{VSS upn}} up
fet xml3 sky130_fd_pr__nfet_01v8 1 0.15 1 1 {{VSS dnn}} dn
fet xml78 sky130_fd_pr__nfet_01v8 1 0.15 2 1 {{VSS cm VSS}} {{up dn}}
fet xml9 sky130_fd_pr__nfet_01v8 1 0.15 1 1 {{VSS cmn}} cm

# MIM array: bottom plates merged in metal3, top plates joined in metal4
# The generator puts the array's lower left n - 1 unit pitches (33.06 by 31.6 um)
# below and left of the box, so we place the box that far in.
set place_x [expr {$mim_x + ($ncol - 1)*33.06}]
set place_y [expr {$mim_y + ($nrow - 1)*31.6}]
device xcc sky130_fd_pr__cap_mim_m3_1 $place_x $place_y w 30 l 30 nx $ncol ny $nrow bconnect 0 tconnect 1
set mim_right [expr {$mim_x + $ncol*33.06 - 1.2}]
set mim_top [expr {$mim_y + $nrow*31.6 - 1.2}]
rect metal3 $mim_x 0.5 $mim_right $mim_top
rect via2 [expr {$mim_x + 0.5}] 0.7 [expr {$mim_right - 0.5}] 2.3
set bar_y [expr {$mim_top + 0.6}]
rect metal4 [expr {$mim_x + 15.2 - 0.26}] $bar_y [expr {$mim_right + 4.0}] [expr {$bar_y + 3.0}]
rect metal3 [expr {$mim_right + 1.0}] $bar_y [track_end dF] [expr {$bar_y + 3.0}]
rect via3 [expr {$mim_right + 1.2}] [expr {$bar_y + 0.2}] [expr {$mim_right + 3.8}] [expr {$bar_y + 2.8}]
mark dF $bar_y [expr {$bar_y + 3.0}]

# rails
set height [expr {$bar_y + 7.0}]
foreach {net y1 y2} [list VSS 0 3.0 VDD [expr {$height - 3.0}] $height] {
    rect metal1 0 $y1 $right $y2
    rect metal2 0 $y1 $right $y2
    rect via1 0.5 [expr {$y1 + 0.5}] [expr {$right - 0.5}] [expr {$y2 - 0.5}]
    tap_m2 $net [expr {$y1 + 0.5}] [expr {$y2 - 0.5}]
    pin $net metal2 0 $y1 $right $y2
}

# tracks, the bottom ones down to their ports
foreach net {ibn vcm vhi vlo up dn pd} {
    mark $net 0
    pin $net metal3 [expr {$track_x($net) - 0.25}] 0 [expr {$track_x($net) + 0.25}] 1.0
}
foreach {net half} $tracks {
    set ys [lsort -real $span($net)]
    rect metal3 [expr {$track_x($net) - $half}] [lindex $ys 0] [expr {$track_x($net) + $half}] [lindex $ys end]
}

puts "drv_buf: [format %.2f $right] x [format %.2f $height] um, devices down to y = [format %.2f $cursor_y]"
save drv_buf
writeall force
quit -noprompt
