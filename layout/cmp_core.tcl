source layout/draw.tcl

# Pair fingers are single devices, so that the two inputs can interleave in one diffusion.
# Their gate contacts sit on three levels, near, far and dummy, by moving the contact away from
# the channel.
device cmp_core_pair_near sky130_fd_pr__pfet_01v8_lvt pfetlvt {w 3 l 0.5 nf 1 topc 1 botc 0}
device cmp_core_pair_far sky130_fd_pr__pfet_01v8_lvt pfetlvt {w 3 l 0.5 nf 1 topc 1 botc 0 gate_to_polycont 0.82}
device cmp_core_pair_dummy sky130_fd_pr__pfet_01v8_lvt pfetlvt {w 3 l 0.5 nf 1 topc 1 botc 0 gate_to_polycont 1.32}
device cmp_core_latchp sky130_fd_pr__pfet_01v8_lvt pfetlvt {w 2 l 0.35 nf 16 topc 0 botc 1 viadrn -50 viasrc +30}
device cmp_core_latchn sky130_fd_pr__nfet_01v8 nfet {w 2 l 0.3 nf 2 topc 1 botc 0 viadrn +40 viasrc -40}
device cmp_core_reset sky130_fd_pr__nfet_01v8 nfet {w 1 l 0.15 nf 1 topc 1 botc 0}
device cmp_core_boost sky130_fd_pr__pfet_01v8 pfet {w 2 l 0.15 nf 8 viadrn -30 viasrc +30}
device cmp_core_tail sky130_fd_pr__pfet_01v8_lvt pfetlvt {w 3 l 0.5 nf 4 topc 1 botc 0}
device cmp_core_bleed sky130_fd_pr__pfet_01v8_lvt pfetlvt {w 0.5 l 0.5 nf 1 topc 1 botc 0}

load cmp_core

# HELPERS
proc via1pair {x y} {
    via1 $x $y
    via1 [expr {-$x}] $y
}

# Metal2 needs its wider overlap of via2 along the wire, so the pad is long in the
# direction the metal2 runs (h or v).
proc via2 {x y run} {
    if {$run eq "h"} {
        rect m2 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    } else {
        rect m2 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    }
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc place {cell x y} {
    set x [expr {$x - $::gate_x($cell)}]
    set y [expr {$y - $::gate_bottom($cell)}]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

# A device flipped about its own gate centre, for the right-hand half.
proc place_mirrored {cell x y} {
    place $cell $x $y
    set bbox [select bbox]
    set left [magic::i2u [lindex $bbox 0]]
    set right [magic::i2u [lindex $bbox 2]]
    sideways
    set shift [expr {2*$x - $left - $right}]
    if {$shift > 0} {
        move e ${shift}um
    } elseif {$shift < 0} {
        move w [expr {-$shift}]um
    }
}

# Horizontal metal2 tracks, by centre.
proc track {x1 x2 y} {
    rect m2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
}

proc trackpair {x1 x2 y} {
    pair m2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
}

# ROWS
# Diffusion edges from the bottom: NMOS up to 0, latch PMOS 1.2 to 3.2, regeneration tails 4.1 to
# 6.1, pair 4.1 to 7.1, tail 9 to 12, bleed 12.9 to 13.4. Gate lines run in the channels between.
set latch_x 5.965
set latchn_x 3.0
set reset_x 1.0
set boost_x 10.0
set l0 1.51
set l1 1.97
set l2 2.43
set l3 2.89
set pa 4.45
set pb 5.1
set pc 5.75
set pd 6.4
set tail_low 9.6
set tail_high 11.4
set rail 14.5

# LATCH AND RESET
# The right-hand devices are flipped copies, so the two halves are mirror images.
place cmp_core_latchp [expr {-$latch_x}] 1.2
place cmp_core_latchn [expr {-$latchn_x}] -2.0
place cmp_core_reset [expr {-$reset_x}] -1.0
place cmp_core_boost [expr {-$boost_x}] 4.1
place_mirrored cmp_core_latchp $latch_x 1.2
place_mirrored cmp_core_latchn $latchn_x -2.0
place_mirrored cmp_core_reset $reset_x -1.0
place_mirrored cmp_core_boost $boost_x 4.1
place cmp_core_tail 0 9.0
place cmp_core_bleed 0 12.9

# INPUT PAIR
# One diffusion of 11 gates at 0.79 um: a dummy at each end and one on the axis, and four
# fingers a side in pairs that share a drain, inp inp inn inn on the left and its mirror image on
# the right. Both ends of each half are tail sources, so every end finger shares its outer source
# with a dummy and the pair has no diffusion end of its own. inp takes the near gate line on the
# left and the far one on the right, and inn the other way round, so both inputs see the same
# surroundings.
set fingers {inp inp inn inn inn inn inp inp}
set index 0
foreach finger $fingers {
    if {$index < 4} {
        set x [expr {0.79*($index - 4)}]
        set level [dict get {inp near inn far} $finger]
    } else {
        set x [expr {0.79*($index - 3)}]
        set level [dict get {inp far inn near} $finger]
    }
    place cmp_core_pair_$level $x 4.1
    incr index
}
foreach x {-3.95 0 3.95} {
    place cmp_core_pair_dummy $x 4.1
}

# PAIR TRACKS
# sp and sn both cross the axis. On the left sp takes the lower track and sn the upper one, on
# the right the other way round, and the two cross over at the axis, so each sees the same
# tracks. The tail takes the top track across the whole pair.
foreach {net x} {tail -3.555 sn -2.765 tail -1.975 sp -1.185 tail -0.395} {
    via1 $x [dict get [dict create sp $pa tail $pd sn $pc] $net]
    via1 [expr {-$x}] [dict get [dict create sn $pa tail $pd sp $pc] $net]
}
track -11.6 -0.14 $pa
track 0.51 11.6 $pa
track -3.715 3.715 $pd
track -2.925 -0.51 $pc
track 0.14 2.925 $pc
pair m2 -7.61 [expr {$l2 - 0.16}] -7.29 $pa

# CROSSOVER
# sp steps up through the middle track on metal2, and sn crosses it on metal3.
rect m2 -0.46 [expr {$pa - 0.16}] -0.14 $pb
track -0.46 0.46 $pb
rect m2 0.14 $pb 0.46 [expr {$pc + 0.16}]
via2 -0.7 $pc h
via2 0.7 $pa h
rect m3 -0.87 [expr {$pc - 0.17}] 0.17 [expr {$pc + 0.17}]
rect m3 -0.17 [expr {$pa - 0.17}] 0.17 [expr {$pc + 0.17}]
rect m3 -0.17 [expr {$pa - 0.17}] 0.87 [expr {$pa + 0.17}]

# TAIL RISERS
# The tail track climbs to the tail on metal3 at both ends of the tail, over the pair.
foreach x {-2.96 2.96} {
    via2 $x $pd h
    rect m3 [expr {$x - 0.17}] $pd [expr {$x + 0.17}] $tail_low
    via2 $x $tail_low h
}

# GATE LINES OF THE PAIR
# The inputs change lines at the axis, inn on metal1 and inp over it on metal2.
rect m1 -3.39 7.305 -0.54 7.625
rect m1 -3.39 7.805 0.16 8.125
rect m1 -0.16 7.305 0.16 8.125
rect m1 -0.16 7.305 3.39 7.625
rect m1 0.54 7.805 3.39 8.125
via1 -0.7 7.465
via1 0.7 7.965
rect m2 -0.86 7.305 0.16 7.625
rect m2 -0.16 7.305 0.16 8.125
rect m2 -0.16 7.805 0.86 8.125

# DUMMIES
# Every dummy gate is on vdd. The outer dummies' outer columns climb to the rail in metal1 and
# take their gates with them. The middle dummy's gate joins the tail's middle source.
pair m1 -4.505 4.1 -4.185 $rail
pair m1 -4.505 8.305 -3.79 8.625
rect m1 -0.115 8.305 0.115 9.1

# REGENERATION TAILS
# Below 0.26 um the generator puts gate contacts on both sides of the row, so clk2b runs above
# and below each tail and joins at its outer end. The line below crosses the whole block.
foreach offset {-1.44 -0.48 0.48 1.44} {
    via1pair [expr {$boost_x + $offset}] $pa
}
foreach offset {-1.92 -0.96 0 0.96 1.92} {
    via1pair [expr {$boost_x + $offset}] $pc
}
trackpair -12.08 -7.92 $pc
pair m2 -12.08 $pc -11.76 $rail
via1pair 11.92 $rail
rect m1 -12.7 3.575 12.7 3.895
pair m1 -12.7 6.305 -8.1 6.625
pair m1 -12.7 3.575 -12.38 6.625

# LATCH PMOS
# Drains on l0, sources on l2. Columns sit every 0.64 um, sources at both ends. Metal1 covers
# only the part of each column around its via, which keeps the outputs' coupling to sp and sn
# down.
for {set k -8} {$k <= 8} {incr k} {
    set x [expr {-$latch_x + 0.64*$k}]
    if {$k % 2 == 0} {
        via1pair $x $l2
    } else {
        via1pair $x $l0
    }
}
trackpair -11.245 -0.685 $l2
trackpair -10.605 -1.325 $l0
pair m1 -10.98 0.675 -0.14 0.995

# CROSS-COUPLING
# Each output climbs its innermost drain column in metal1, crosses the axis on its own track,
# outp on l3 and outn on l1, and drops onto the other side's gate line at x = 0.3 or -0.3. The
# tracks are the one place where the halves differ. Both columns and both drops run up to l3,
# so the two links are equally long.
pair m1 -1.6 $l0 -1.37 [expr {$l3 + 0.16}]
via1 -1.485 $l3
via1 1.485 $l1
track -1.645 0.46 $l3
track -0.46 1.645 $l1
via1 0.3 $l3
via1 -0.3 $l1
pair m1 0.14 0.675 0.46 [expr {$l3 + 0.16}]

# LATCH NMOS AND RESET
# Drains join on a track at -0.5 and climb to l0. Sources run straight down to the rail.
via1pair -3.0 -0.5
via1pair -1.22 -0.5
trackpair -3.16 -1.06 -0.5
pair m2 -3.16 -0.5 -2.84 $l0
pair m1 -3.455 0.16 -2.545 0.995
rect m1 -1.2 0.16 1.2 0.48
foreach x {3.59 2.41} {
    pair m1 [expr {-$x - 0.115}] -2.6 [expr {-$x + 0.115}] -1.9
}
pair m1 -0.895 -2.6 -0.665 -0.9

# TAIL AND BLEED
via1pair 0.79 $tail_low
via1 0 $tail_high
via1pair 1.58 $tail_high
track -3.15 3.15 $tail_low
track -1.74 1.74 $tail_high
pair m2 -1.74 $tail_high -1.42 $rail
via1pair 1.58 $rail
rect m1 -1.415 12.205 1.415 12.525

# The bleed's drain crosses the tail's source track on metal3.
via1 -0.395 13.15
via1 0.395 13.15
rect m2 -0.555 13.15 -0.235 $rail
via1 -0.395 $rail
rect m2 0.235 12.7 0.555 13.15
via2 0.395 12.7 v
rect m3 0.225 $tail_low 0.565 12.7
via2 0.395 $tail_low h
rect m1 -0.35 13.605 0.35 13.925

# SUPPLIES
rect m1 -12.8 [expr {$rail - 0.24}] 12.8 [expr {$rail + 0.24}]
rect m1 -12.8 -2.84 12.8 -2.36
rect nwell -13.1 0.7 13.1 [expr {$rail + 0.45}]
tap_strip 12.7 $rail nsc nsd
tap_strip 12.7 -2.6 psc psd

# PORTS
foreach {port layer x1 y1 x2 y2} {
    inp m1 -3.39 7.305 -3.03 7.625
    inn m1 -3.39 7.805 -3.03 8.125
    clk1b m1 -0.2 0.16 0.2 0.48
    clk2b m1 -0.2 3.575 0.2 3.895
    tailgate m1 -0.2 12.205 0.2 12.525
    bias m1 -0.2 13.605 0.2 13.925
    outp m1 10.6 0.675 10.98 0.995
    outn m1 -10.98 0.675 -10.6 0.995
    vdd m1 -12.8 14.26 -12.4 14.74
    vss m1 -12.8 -2.84 -12.4 -2.36
} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $port c $layer
}

gds write build/gds/cmp_core.gds
