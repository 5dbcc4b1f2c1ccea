# Drawing helpers shared by the layout scripts; coordinates in um

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a via at a centre: the cut as Magic's contact area (via1 0.26 um, via2 0.28, via3 0.32), the metal
# below it extended along the wire (dir v: a vertical wire below) for the end enclosure, and the
# metal above it extended across, or on every side for via2, whose metal3 needs 0.065 um all round
proc via {kind x y {dir v}} {
    switch $kind {
        via1 { set lo metal1; set hi metal2; set half 0.13; set end 0.16; set side 0.16 }
        via2 { set lo metal2; set hi metal3; set half 0.14; set end 0.185; set side 0.165 }
        via3 { set lo metal3; set hi metal4; set half 0.16; set end 0.19; set side 0.19 }
    }
    set hi_along [expr {$kind eq "via2" ? $side : $half}]
    if {$dir eq "v"} {
        rect $lo [expr {$x-$half}] [expr {$y-$end}] [expr {$x+$half}] [expr {$y+$end}]
        rect $hi [expr {$x-$side}] [expr {$y-$hi_along}] [expr {$x+$side}] [expr {$y+$hi_along}]
    } else {
        rect $lo [expr {$x-$end}] [expr {$y-$half}] [expr {$x+$end}] [expr {$y+$half}]
        rect $hi [expr {$x-$hi_along}] [expr {$y-$side}] [expr {$x+$hi_along}] [expr {$y+$side}]
    }
    rect $kind [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
}

# a port: a drawn shape in the top cell, labelled and made a port
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# a kit device from its generator, its origin at (x, y)
proc device {name kind x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$kind $name {*}$args
}
