source layout/draw.tcl

device sr_latch_pfet_w1 sky130_fd_pr__pfet_01v8 pfet {w 1 l 0.15 nf 1 topc 0 botc 1}
device sr_latch_pfet_w2 sky130_fd_pr__pfet_01v8 pfet {w 2 l 0.15 nf 1 topc 0 botc 1}
device sr_latch_nfet_w0p84 sky130_fd_pr__nfet_01v8 nfet {w 0.84 l 0.15 nf 1 topc 1 botc 0}
device sr_latch_nfet_w2 sky130_fd_pr__nfet_01v8 nfet {w 2 l 0.15 nf 1 topc 1 botc 0}

load sr_latch

# HELPERS
proc place {cell x y} {
    set y [expr {$y - $::gate_bottom($cell)}]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

# DEVICES
# Columns sit at x = -3.2, -2.0 and -0.8 on the s side. Every NMOS diffusion ends at y = 0 and
# every PMOS diffusion starts at y = 2, which leaves the channel between for the gates.
foreach side {-1 1} {
    place sr_latch_pfet_w1 [expr {3.2*$side}] 2.0
    place sr_latch_nfet_w0p84 [expr {3.2*$side}] -0.84
    place sr_latch_pfet_w2 [expr {2.0*$side}] 2.0
    place sr_latch_nfet_w2 [expr {2.0*$side}] -2.0
    place sr_latch_pfet_w1 [expr {0.8*$side}] 2.0
    place sr_latch_nfet_w2 [expr {0.8*$side}] -2.0
}

# GATES
foreach x {3.2 2.0 0.8} {
    pair m1 [expr {-$x - 0.145}] 0.16 [expr {-$x + 0.145}] 1.795
}

# INPUTS
pair m1 -4.2 0.84 -3.2 1.16

# SETB AND RESETB
# The inverter output climbs on metal2 and drops onto the next column's gate line. Wires that
# carry a via are as wide as its pads, which avoids notches.
via1 -2.98 -0.42
via1 2.98 -0.42
via1 -2.98 2.5
via1 2.98 2.5
pair m2 -3.14 -0.42 -2.82 2.5
pair m2 -3.14 0.84 -2.0 1.16
via1 -2.0 1.0
via1 2.0 1.0

# STACKS AND OUTPUT BRIDGES
pair m1 -1.895 -1.16 -0.905 -0.84
pair m1 -1.895 2.34 -0.905 2.66

# CROSS-COUPLING
# The two links cross, so they take different tracks (q at y = 0.7, qb at y = 1.25), and that
# is the one place where the halves are not mirror images.
via1 -0.58 -0.4
via1 0.58 -0.4
via1 -1.4 2.5
via1 1.4 2.5
pair m2 -1.56 0.7 -1.24 2.5
rect m2 -0.74 -0.4 -0.42 0.7
rect m2 -1.56 0.54 -0.3 0.86
via1 -0.3 0.7
rect m1 -0.3 0.54 0.8 0.86
rect m2 0.42 -0.4 0.74 1.25
rect m2 0.3 1.09 1.56 1.41
via1 0.3 1.25
rect m1 -0.8 1.09 0.3 1.41

# SUPPLIES
# Sources run straight to the rails, which lie on the tap strips.
pair m1 -3.535 3.0 -3.305 4.6
pair m1 -2.335 4.0 -2.105 4.6
pair m1 -0.695 3.0 -0.465 4.6
pair m1 -3.535 -2.6 -3.305 -0.84
pair m1 -2.335 -2.6 -2.105 -2.0
rect m1 -4.2 4.365 4.2 4.845
rect m1 -4.2 -2.845 4.2 -2.365
rect nwell -4.2 1.2 4.2 5.0
tap_strip 3.9 4.605 nsc nsd
tap_strip 3.9 -2.605 psc psd

# PORTS
foreach {port x1 y1 x2 y2} {
    s -4.2 0.84 -3.9 1.16
    r 3.9 0.84 4.2 1.16
    q 0.0 0.54 0.2 0.86
    qb -0.2 1.09 0.0 1.41
    vdd -4.2 4.365 -3.9 4.845
    vss -4.2 -2.845 -3.9 -2.365
} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $port c m1
}

gds write build/gds/sr_latch.gds
