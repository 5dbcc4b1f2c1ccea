# cvc_core: drive buffer, three switch banks and the CVC amplifier
source [file join [file dirname [info script]] lib.tcl]

# start clean, with each cell's own folder on the path
file delete -force cvc_core.mag
addpath ../drv_buf
addpath ../sw_cap
addpath ../cvc_amp
load cvc_core

# a cell with its origin at (x, y)
proc place {cell name x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# vertical and horizontal wires by their centre line
proc vwire {layer x half y1 y2} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hwire {layer y half x1 x2} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# floorplan: channel and rails below, everything on one row above it
set channel 12.5
set drv_w 368.0
set drv_h 705.6
set bank_w 95.14
set bank_h 95.845
set amp_w 220.0
set amp_h 75.82
set bank_x [expr {$drv_w + 14.5}]
set bank_end [expr {$bank_x + 3 * $bank_w}]
set amp_x [expr {$bank_end + 7.5}]
set width [expr {$amp_x + $amp_w}]
set height [expr {$channel + $drv_h}]
set banks {off ref x}

place drv_buf xdrv 0 $channel
foreach bank $banks k {0 1 2} {
    set x0($bank) [expr {$bank_x + $k * $bank_w}]
    place sw_cap xsw_$bank $x0($bank) $channel
}
place cvc_amp xcvc $amp_x $channel

# rails
rect metal1 0 0 $width 3.0
rect metal2 0 0 $width 3.0
rect via1 0.5 0.5 [expr {$width - 0.5}] 2.5
set top [expr {$height - 3.0}]
rect metal1 $drv_w $top $width $height
rect metal2 $drv_w $top $width $height
rect via1 [expr {$drv_w + 0.5}] [expr {$top + 0.5}] [expr {$width - 0.5}] [expr {$height - 0.5}]

# VSS: cell rails down to the core rail, and across both gaps
set cell_rail [expr {$channel + 1.0}]
foreach x {20 110 200 290} { rect metal1 $x 3.0 [expr {$x + 4}] $cell_rail }

# under the banks the straps stay below 3 um wide: wide metal1 would need 0.28 um
# to the bank's shapes just above its rail
foreach bank $banks {
    foreach dx {8 83} { rect metal1 [expr {$x0($bank) + $dx}] 3.0 [expr {$x0($bank) + $dx + 2.5}] $cell_rail }
}
foreach dx {20 100 180} { rect metal1 [expr {$amp_x + $dx}] 3.0 [expr {$amp_x + $dx + 4}] $cell_rail }
foreach {x1 x2} [list $drv_w $bank_x $bank_end $amp_x] {
    rect metal1 [expr {$x1 - 1.0}] 3.0 [expr {$x2 + 1.0}] [expr {$channel + 1.2}]
    rect metal2 [expr {$x1 - 1.0}] $channel [expr {$x2 + 1.0}] [expr {$channel + 1.8}]
}

# VDD: bank and amplifier rails up to the core rail
set strap_top [expr {$top + 1.0}]
foreach x [list $bank_x [expr {$bank_x + $bank_w}] [expr {$bank_x + 2 * $bank_w}] $bank_end] {
    rect metal2 [expr {max($x - 3.0, $bank_x)}] [expr {$channel + $bank_h - 1.0}] [expr {min($x + 3.0, $bank_end)}] $strap_top
}
foreach bank $banks {
    set x [expr {$x0($bank) + 47.57}]
    rect metal2 [expr {$x - 3.0}] [expr {$channel + $bank_h - 1.0}] [expr {$x + 3.0}] $strap_top
}
foreach dx {5 107 209} {
    rect metal2 [expr {$amp_x + $dx}] [expr {$channel + $amp_h - 1.0}] [expr {$amp_x + $dx + 6}] $strap_top
}

# sensor lines: D and S of every bank straight up to the top edge
set sensor_y [expr {$channel + $bank_h - 1.0}]
foreach bank $banks {
    foreach dx {21.41 69.73} {
        set x [expr {$x0($bank) + $dx}]
        rect metal3 $x $sensor_y [expr {$x + 4.0}] $height
    }
}

# left gap, buffer side: the bank controls and idle, each to its channel track
set gap [expr {$drv_w - 0.5}]
set track_y(vcm) 4.5
set track_y(idle) 6.0
set track_y(on_off) 7.5
set track_y(on_ref) 9.0
set track_y(on_x) 10.5
foreach {net dx pin_y} {idle 1.5 308.85 on_x 2.5 313.35 on_ref 3.5 317.85 on_off 4.5 322.35} {
    set x [expr {$drv_w + $dx}]
    set y [expr {$channel + $pin_y}]
    hwire metal2 $y 0.25 $gap [expr {$x + 0.3}]
    via via2 $x $y h
    vwire metal3 $x 0.2 [expr {$track_y($net) - 0.3}] [expr {$y + 0.3}]
    via via2 $x $track_y($net)
    set track_x1($net) [expr {$x - 0.3}]
}

# left gap, bank side: park, vpark, dS and dF into the bank buses
set park_x [expr {$drv_w + 9.0}]
vwire metal3 $park_x 0.2 0 [expr {$channel + 8.77}]
rect metal3 [expr {$park_x - 0.2}] [expr {$channel + 8.37}] [expr {$bank_x + 0.5}] [expr {$channel + 8.77}]
set vpark_x [expr {$drv_w + 6.0}]
vwire metal3 $vpark_x 0.4 0 [expr {$channel + 30.13}]
rect metal3 [expr {$vpark_x - 0.4}] [expr {$channel + 29.33}] [expr {$bank_x + 0.5}] [expr {$channel + 30.13}]

set ds_x [expr {$drv_w + 7.5}]
set ds_y [expr {$channel + 463.41}]
hwire metal2 $ds_y 0.25 $gap [expr {$ds_x + 0.5}]
via via2 $ds_x $ds_y h
vwire metal3 $ds_x 0.5 [expr {$channel + 32.33}] [expr {$ds_y + 0.5}]
rect metal3 [expr {$ds_x - 0.5}] [expr {$channel + 32.33}] [expr {$bank_x + 0.5}] [expr {$channel + 33.53}]

set df_x1 [expr {$drv_w + 10.5}]
set df_x2 [expr {$drv_w + 13.5}]
set df_y1 [expr {$channel + 483.8}]
set df_y2 [expr {$channel + 486.8}]
rect metal2 $gap $df_y1 $df_x2 $df_y2
rect via2 [expr {$df_x1 + 0.1}] [expr {$df_y1 + 0.1}] [expr {$df_x2 - 0.1}] [expr {$df_y2 - 0.1}]
rect metal3 $df_x1 [expr {$channel + 37.13}] $df_x2 $df_y2
rect metal3 $df_x1 [expr {$channel + 37.13}] [expr {$bank_x + 0.5}] [expr {$channel + 39.73}]

# bank on and sel pins: down through a via2 under the bank edge
set drop_y [expr {$channel - 0.8}]
foreach bank $banks {
    foreach {pin dx} {on 48.77 sel 50.37} {
        set x [expr {$x0($bank) + $dx}]
        vwire metal2 $x 0.2 [expr {$drop_y - 0.3}] [expr {$channel + 0.5}]
        via via2 $x $drop_y
        if {$pin eq "on"} {
            vwire metal3 $x 0.2 [expr {$track_y(on_$bank) - 0.3}] [expr {$drop_y + 0.3}]
            via via2 $x $track_y(on_$bank)
            set track_x2(on_$bank) [expr {$x + 0.3}]
        } else {
            vwire metal3 $x 0.2 0 [expr {$drop_y + 0.3}]
            set pin_x(sel_$bank) $x
        }
    }
}

# right gap: sS to the amplifier's input, sF to it and down to its port, idle up
set ss_x [expr {$bank_end + 1.0}]
set inn_y [expr {$channel + 18.19}]
rect metal3 [expr {$bank_end - 0.5}] [expr {$channel + 30.63}] [expr {$ss_x + 0.5}] [expr {$channel + 31.83}]
vwire metal3 $ss_x 0.5 [expr {$inn_y - 0.5}] [expr {$channel + 31.83}]
via via2 $ss_x $inn_y h
hwire metal2 $inn_y 0.2 [expr {$ss_x - 0.4}] [expr {$amp_x + 0.5}]

set sf_x1 [expr {$bank_end + 2.5}]
set sf_x2 [expr {$bank_end + 4.5}]
rect metal3 [expr {$bank_end - 0.5}] [expr {$channel + 34.03}] $sf_x2 [expr {$channel + 36.63}]
rect metal3 $sf_x1 0 $sf_x2 [expr {$channel + 36.63}]
rect metal2 $sf_x1 [expr {$channel + 30.5}] [expr {$amp_x + 0.5}] [expr {$channel + 32.5}]
rect via2 [expr {$sf_x1 + 0.1}] [expr {$channel + 30.6}] [expr {$sf_x2 - 0.1}] [expr {$channel + 32.4}]

set idle_x [expr {$bank_end + 6.0}]
set idle_y [expr {$channel + 33.0}]
vwire metal3 $idle_x 0.2 [expr {$track_y(idle) - 0.3}] [expr {$idle_y + 0.3}]
via via2 $idle_x $track_y(idle)
via via2 $idle_x $idle_y h
hwire metal2 $idle_y 0.2 [expr {$idle_x - 0.3}] [expr {$amp_x + 0.5}]
set track_x2(idle) [expr {$idle_x + 0.3}]

# bottom pins of the buffer and the amplifier, straight down; vcm joins both
set drv_pin_x {ib_drv 365.25 vcm 364.25 vhi 362.25 vlo 363.25 up 360.25 dn 361.25 pd 366.25}
foreach {net x} $drv_pin_x {
    vwire metal3 $x 0.25 0 [expr {$channel + 0.5}]
}
foreach {net dx} {ib_cvc 136.6 vo 145.0 cvc_rst 146.6} {
    set x [expr {$amp_x + $dx}]
    vwire metal3 $x 0.2 0 [expr {$channel + 0.5}]
    set pin_x($net) $x
}
set amp_vcm_x [expr {$amp_x + 138.2}]
vwire metal3 $amp_vcm_x 0.2 [expr {$track_y(vcm) - 0.3}] [expr {$channel + 0.5}]
via via2 [dict get $drv_pin_x vcm] $track_y(vcm)
via via2 $amp_vcm_x $track_y(vcm)
set track_x1(vcm) [expr {[dict get $drv_pin_x vcm] - 0.3}]
set track_x2(vcm) [expr {$amp_vcm_x + 0.3}]

# channel tracks
foreach net {vcm idle on_off on_ref on_x} {
    hwire metal2 $track_y($net) 0.2 $track_x1($net) $track_x2($net)
}

# ports, in the order of the schematic
pin VDD metal2 0 $top $width $height
pin VSS metal2 0 0 $width 3.0
foreach net {ib_drv ib_cvc vcm vhi vlo vpark up dn sel_off sel_ref sel_x park} {
    switch -glob $net {
        vpark { set x $vpark_x; set half 0.4 }
        park { set x $park_x; set half 0.2 }
        sel_* - ib_cvc { set x $pin_x($net); set half 0.2 }
        default { set x [dict get $drv_pin_x $net]; set half 0.25 }
    }
    pin $net metal3 [expr {$x - $half}] 0 [expr {$x + $half}] 1.0
}
foreach bank $banks {
    foreach {side dx} {D 21.41 S 69.73} {
        set name [string toupper "$side$bank"]
        set x [expr {$x0($bank) + $dx}]
        pin $name metal3 $x [expr {$height - 1.0}] [expr {$x + 4.0}] $height
    }
}
foreach net {cvc_rst vo} {
    pin $net metal3 [expr {$pin_x($net) - 0.2}] 0 [expr {$pin_x($net) + 0.2}] 1.0
}
pin sF metal3 $sf_x1 0 $sf_x2 1.0
pin pd metal3 [expr {[dict get $drv_pin_x pd] - 0.25}] 0 [expr {[dict get $drv_pin_x pd] + 0.25}] 1.0

# writeall would rewrite the cells in their own folders, and it writes their devices
# without the magscale line, so they come back at twice the size: we lock them first
foreach cell [cellname list allcells] {
    if {$cell ni {cvc_core (UNNAMED)}} { cellname writeable $cell false }
}

puts [format "cvc_core %.2f x %.2f um" $width $height]
select top cell
save cvc_core
writeall force
quit -noprompt
