source layout/draw.tcl

# Pair fingers are single devices, so that the two inputs can interleave in one diffusion.
# Their gate contacts sit on three levels, near, far and dummy, by moving the contact away from
# the channel.
device cmp_core_pair_near sky130_fd_pr__pfet_01v8_lvt pfetlvt {w 2 l 0.5 nf 1 topc 1 botc 0}
device cmp_core_pair_far sky130_fd_pr__pfet_01v8_lvt pfetlvt {w 2 l 0.5 nf 1 topc 1 botc 0 gate_to_polycont 0.82}
device cmp_core_pair_dummy sky130_fd_pr__pfet_01v8_lvt pfetlvt {w 2 l 0.5 nf 1 topc 1 botc 0 gate_to_polycont 1.32}
device cmp_core_latchp sky130_fd_pr__pfet_01v8_lvt pfetlvt {w 2 l 0.35 nf 16 topc 0 botc 1 viadrn -50 viasrc +30}
device cmp_core_latchn sky130_fd_pr__nfet_01v8 nfet {w 3 l 0.2 nf 2 topc 1 botc 0 viadrn +40 viasrc -40}
device cmp_core_reset sky130_fd_pr__nfet_01v8 nfet {w 1 l 0.15 nf 1 topc 1 botc 0}
device cmp_core_boost sky130_fd_pr__pfet_01v8 pfet {w 2 l 0.15 nf 8 viadrn -30 viasrc +30}
device cmp_core_tail sky130_fd_pr__pfet_01v8_lvt pfetlvt {w 3 l 0.5 nf 4 topc 1 botc 0}
device cmp_core_bleed sky130_fd_pr__pfet_01v8_lvt pfetlvt {w 0.75 l 0.5 nf 1 topc 1 botc 0}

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

# Horizontal metal2 tracks, by centre.
proc track {x1 x2 y} {
    rect m2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
}

proc trackpair {x1 x2 y} {
    pair m2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
}

# ROWS
# Diffusion edges from the bottom: NMOS up to 0, latch PMOS 1.2 to 3.2, pair and regeneration
# tails 4.1 to 6.1, tail 8 to 11, bleed 11.9 to 12.65. Gate lines run in the channels between.
# The rails run along vss_y and vdd_y.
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
set tail_low 8.6
set tail_high 10.4
set vss_y -4.3
set vdd_y 14.0

# LATCH AND RESET
foreach side {-1 1} {
    place cmp_core_latchp [expr {$latch_x*$side}] 1.2
    place cmp_core_latchn [expr {$latchn_x*$side}] -3.0
    place cmp_core_reset [expr {$reset_x*$side}] -1.0
    place cmp_core_boost [expr {$boost_x*$side}] 4.1
}
place cmp_core_tail 0 8.0
place cmp_core_bleed 0 11.9

# INPUT PAIR
# Fingers from left to right, common-centroid about x = 0, in two halves of one diffusion each.
# Each half starts and ends with a drain, one of each input, so sp and sn carry the same
# diffusion. inp takes the near gate line on the left and the far one on the right, and inn the
# other way round, so both inputs see the same surroundings.
set fingers {inp inn inn inp inp inn inn inp inp inn inn inp}
set index 0
foreach finger $fingers {
    set x [expr {0.79*$index - 5.33}]
    if {$index < 6} {
        set level [dict get {inp near inn far} $finger]
    } else {
        set x [expr {$x + 1.97}]
        set level [dict get {inp far inn near} $finger]
    }
    place cmp_core_pair_$level $x 4.1
    incr index
}

# Dummies close both halves in their own diffusion, with every terminal on vdd. In the pair's
# diffusion they would carry sp or sn, and LVS drops only a dummy whose terminals share one net.
foreach x {-6.71 0 6.71} {
    place cmp_core_pair_dummy $x 4.1
}

# PAIR TRACKS
# sp and sn both cross the axis. On the left sp runs below the tail and sn above it, on the right
# the other way round, and the two cross over at the axis, so each sees the same tracks. The
# pair, the regeneration tails and the drops to the latch sources are then mirror images.
foreach {net x} {sp -0.985 tail -1.775 sn -2.565 tail -3.355 sp -4.145 tail -4.935 sn -5.725} {
    via1 $x [dict get [dict create sp $pa tail $pb sn $pc] $net]
    via1 [expr {-$x}] [dict get [dict create sn $pa tail $pb sp $pc] $net]
}
track -11.6 -0.14 $pa
track 0.51 11.6 $pa
trackpair -5.095 -1.615 $pb
track -5.885 -0.51 $pc
track 0.14 5.885 $pc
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
# Each half's tail track climbs to the tail on metal3, over a gate of the pair.
foreach x {-2.96 2.96} {
    via2 $x $pb h
    rect m3 [expr {$x - 0.17}] $pb [expr {$x + 0.17}] $tail_low
    via2 $x $tail_low h
}

# GATE LINES OF THE PAIR
# The inputs change lines at the axis, inn on metal1 and inp over it on metal2.
rect m1 -5.56 6.305 -0.54 6.625
rect m1 -5.56 6.805 0.16 7.125
rect m1 -0.16 6.305 0.16 7.125
rect m1 -0.16 6.305 5.56 6.625
rect m1 0.54 6.805 5.56 7.125
via1 -0.7 6.465
via1 0.7 6.965
rect m2 -0.86 6.305 0.16 6.625
rect m2 -0.16 6.305 0.16 7.125
rect m2 -0.16 6.805 0.86 7.125

# DUMMIES
# The outer dummies climb to the rail in metal1. The middle one joins its columns to its gate
# in local interconnect under the input lines, and its gate to the tail's middle source.
pair m1 -7.22 4.1 -6.2 $vdd_y
foreach x {-0.395 0.395} {
    rect li [expr {$x - 0.085}] 5.9 [expr {$x + 0.085}] 7.45
}
rect li -0.48 7.305 0.48 7.535
rect m1 -0.115 7.305 0.115 8.1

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
pair m2 -12.08 $pc -11.76 $vdd_y
via1pair 11.92 $vdd_y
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
# Drains join on a track at -0.5 and climb to l0. The latch NMOS gates are short enough that the
# generator contacts them below the row too, so their sources drop to the rail on metal2 over
# those contacts. The reset sources run straight down in metal1.
via1pair -3.0 -0.5
via1pair -1.22 -0.5
trackpair -3.16 -1.06 -0.5
pair m2 -3.16 -0.5 -2.84 $l0
pair m1 -3.455 0.16 -2.545 0.995
rect m1 -1.2 0.16 1.2 0.48
foreach x {3.48 2.52} {
    via1pair $x -2.0
    via1pair $x $vss_y
    pair m2 [expr {-$x - 0.16}] $vss_y [expr {-$x + 0.16}] -2.0
}
# The left finger of each latch NMOS is contacted below the row, and joins its gate strap
# above through a metal1 loop on the left of the device.
foreach x {-3.0 3.0} {
    rect m1 [expr {$x - 1.05}] -3.39 [expr {$x - 0.1}] -3.16
    rect m1 [expr {$x - 1.05}] -3.39 [expr {$x - 0.8}] 0.48
    rect m1 [expr {$x - 1.05}] 0.16 [expr {$x - 0.455}] 0.48
}
pair m1 -0.895 $vss_y -0.665 -0.9

# TAIL AND BLEED
via1pair 0.79 $tail_low
via1 0 $tail_high
via1pair 1.58 $tail_high
track -3.15 3.15 $tail_low
track -1.74 1.74 $tail_high
pair m2 -1.74 $tail_high -1.42 $vdd_y
via1pair 1.58 $vdd_y
rect m1 -1.415 11.205 1.415 11.525

# The bleed's drain crosses the tail's source track on metal3.
via1 -0.395 12.275
via1 0.395 12.275
rect m2 -0.555 12.275 -0.235 $vdd_y
via1 -0.395 $vdd_y
rect m2 0.235 11.7 0.555 12.275
via2 0.395 11.7 v
rect m3 0.225 $tail_low 0.565 11.7
via2 0.395 $tail_low h
rect m1 -0.35 12.855 0.35 13.175

# SUPPLIES
rect m1 -12.8 [expr {$vdd_y - 0.24}] 12.8 [expr {$vdd_y + 0.24}]
rect m1 -12.8 [expr {$vss_y - 0.24}] 12.8 [expr {$vss_y + 0.24}]
rect nwell -13.1 0.7 13.1 [expr {$vdd_y + 0.45}]
tap_strip 12.7 $vdd_y nsc nsd
tap_strip 12.7 $vss_y psc psd

# PORTS
foreach {port layer x1 y1 x2 y2} {
    inp m1 -5.56 6.305 -5.2 6.625
    inn m1 -5.56 6.805 -5.2 7.125
    clk1b m1 -0.2 0.16 0.2 0.48
    clk2b m1 -0.2 3.575 0.2 3.895
    tailgate m1 -0.2 11.205 0.2 11.525
    bias m1 -0.2 12.855 0.2 13.175
    outp m1 10.6 0.675 10.98 0.995
    outn m1 -10.98 0.675 -10.6 0.995
} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $port c $layer
}
foreach {port y} [list vdd $vdd_y vss $vss_y] {
    box values -12.8um [expr {$y - 0.24}]um -12.4um [expr {$y + 0.24}]um
    label $port c m1
}

gds write build/gds/cmp_core.gds
