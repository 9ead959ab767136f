# DEVICE CELLS
# The generators always draw at the origin of the edit cell, so each size gets its own cell
# and is placed with getcell. The gate's box is recorded, so that a script can place a device
# by its gate, which sits off centre when the device has a single gate contact.
proc device {cell type gate params} {
    load $cell
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] {guard 0} $params]
    box values -20um -20um 20um 20um
    select area $gate
    set bbox [select bbox]
    set ::gate_x($cell) [expr {([magic::i2u [lindex $bbox 0]] + [magic::i2u [lindex $bbox 2]])/2.0}]
    set ::gate_bottom($cell) [magic::i2u [lindex $bbox 1]]
    select clear
}

# PAINT
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# pair paints a box and its mirror image about x = 0.
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# Via pads are 0.32 um square, and every wire that carries one is as wide.
proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# A tap strip centred on x = 0, its diffusion 0.41 um tall, for the rails of a block that is
# mirrored about x = 0.
proc tap_strip {half y tap diffusion} {
    rect $diffusion [expr {-$half}] [expr {$y - 0.205}] $half [expr {$y + 0.205}]
    rect $tap [expr {0.12 - $half}] [expr {$y - 0.085}] [expr {$half - 0.12}] [expr {$y + 0.085}]
    rect li [expr {0.04 - $half}] [expr {$y - 0.085}] [expr {$half - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {0.2 - $half}] [expr {$y - 0.085}] [expr {$half - 0.2}] [expr {$y + 0.085}]
}
