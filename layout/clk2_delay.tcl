source layout/draw.tcl

# DEVICE CELLS
# The generators always draw at the origin of the edit cell, so each size gets its own cell
# and is placed with getcell. Gate contacts face the channel between the two rows, and
# min_allc 0 keeps every contact of a short multi-finger gate on that side.
# Each cell records its diffusion box, the box of its gate contacts and that of the contacts
# in its last column.
proc row_device {cell type params} {
    load $cell
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] {guard 0 min_allc 0} $params]
    box values -10um -10um 10um 10um
    select area pdiff,pdc,ndiff,ndc,pfet,pfetlvt,nfet,nfetlvt
    set ::diff($cell) [lmap value [select bbox] {magic::i2u $value}]
    select clear
    select area pc
    set ::contact($cell) [lmap value [select bbox] {magic::i2u $value}]
    select clear
    set ::fingers($cell) [dict get $params nf]
    set ::length($cell) [dict get $params l]
    lassign $::diff($cell) x1 y1 x2 y2
    box values [expr {$x2 - 0.3}]um ${y1}um ${x2}um ${y2}um
    select area pdc,ndc
    set ::tip($cell) [lmap value [select bbox] {magic::i2u $value}]
    select clear
}

set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8
set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
set up {topc 0 botc 1}
set down {topc 1 botc 0}
row_device clk2_pfet_w1 $pfet [list w 1 l 0.15 nf 1 {*}$up]
row_device clk2_pfet_w2 $pfet [list w 2 l 0.15 nf 1 {*}$up]
row_device clk2_pfet_w4 $pfet [list w 2 l 0.15 nf 2 {*}$up]
row_device clk2_pfet_w8 $pfet [list w 2 l 0.15 nf 4 {*}$up]
row_device clk2_pfet_w0p42_l6p5 $pfet [list w 0.42 l 6.5 nf 1 {*}$up]
row_device clk2_pfet_lvt_w1p5_l0p5 $pfet_lvt [list w 1.5 l 0.5 nf 1 {*}$up]
row_device clk2_pfet_lvt_w3p4_l0p5 $pfet_lvt [list w 3.4 l 0.5 nf 1 viasrc 0 diffcov 30 {*}$up]
row_device clk2_pfet_lvt_w6_l0p5 $pfet_lvt [list w 3 l 0.5 nf 2 {*}$up]
row_device clk2_nfet_lvt_w16 $nfet_lvt [list w 4 l 0.15 nf 4 {*}$up]
row_device clk2_nfet_w1 $nfet [list w 1 l 0.15 nf 1 {*}$down]
row_device clk2_nfet_w1_up $nfet [list w 1 l 0.15 nf 1 {*}$up]
row_device clk2_nfet_w1_chain $nfet [list w 1 l 0.15 nf 1 viasrc 0 diffcov 40 {*}$down]
set bare {topc 0 botc 0}
row_device clk2_pfet_w1_stage $pfet [list w 1 l 0.15 nf 1 viasrc 0 diffcov 40 {*}$bare]
row_device clk2_pfet_w4_stage $pfet [list w 2 l 0.15 nf 2 viasrc 0 {*}$bare]
row_device clk2_nfet_w1_stage $nfet [list w 1 l 0.15 nf 1 viasrc 0 diffcov 40 {*}$bare]
row_device clk2_nfet_w4_stage $nfet [list w 2 l 0.15 nf 2 viasrc 0 {*}$bare]
row_device clk2_nfet_w2 $nfet [list w 2 l 0.15 nf 1 {*}$down]
row_device clk2_nfet_w4 $nfet [list w 2 l 0.15 nf 2 {*}$down]
row_device clk2_nfet_w0p42_l1 $nfet [list w 0.42 l 1 nf 1 {*}$down]
row_device clk2_nfet_lvt_w0p42_l0p5 $nfet_lvt [list w 0.42 l 0.5 nf 1 {*}$down]
row_device clk2_nfet_lvt_w8_l0p5 $nfet_lvt [list w 4 l 0.5 nf 2 {*}$down]
row_device clk2_nfet_lvt_w16_l0p5 $nfet_lvt [list w 4 l 0.5 nf 4 {*}$down]
row_device clk2_nfet_lvt_w48_l0p5 $nfet_lvt [list w 4 l 0.5 nf 12 {*}$down]
row_device clk2_nfet_lvt_w1 $nfet_lvt [list w 1 l 0.15 nf 1 {*}$down]
row_device clk2_nfet_w0p42_l12 $nfet [list w 0.42 l 12 nf 1 {*}$down]

load clk2_res
sky130::sky130_fd_pr__res_high_po_1p41_draw [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] {w 1 l 55 guard 0}]
load clk2_cap_22
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 22 l 22}]
load clk2_cap_3p55
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 3.55 l 3.55}]
load clk2_cap_4p15
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 4.15 l 4.15}]

load clk2_delay

# HELPERS
# Every wire that carries a via is 0.32 um wide, as wide as the via pads.
proc hwire {layer y x1 x2} {
    rect $layer [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.16}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.16}]
}

proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.16}] [expr {min($y1, $y2) - 0.16}] [expr {$x + 0.16}] [expr {max($y1, $y2) + 0.16}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# PLACEMENT
# The upper row holds the PMOS and xtaildown, with their diffusions starting at y = channel.
# The lower row holds the NMOS, with their diffusions ending at y = 0. A device's x is the left
# edge of its diffusion. From the left: the bias core, the clock gate and clk1 inverter, the
# tail gate driver, the mirrors, the delay chain, which no track passes, the start-up sense, and
# the return inverter, whose NMOS sits in the upper row past the end of the well.
set channel 2.65
set track(1) 0.8
set track(2) 1.3
set track(3) 1.8
set vdd_rail 8.95
set vss_rail -4.6

proc place {inst cell row x} {
    lassign $::diff($cell) x1 y1 x2 y2
    set dx [expr {$x - $x1}]
    if {$row eq "upper"} {
        set dy [expr {$::channel - $y1}]
    } else {
        set dy [expr {-$y2}]
    }
    box values ${dx}um ${dy}um ${dx}um ${dy}um
    getcell $cell child 0 0
    lassign $::contact($cell) c1 d1 c2 d2
    set ::device($inst) [list $cell $row [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}] \
        [expr {$c1 + $dx}] [expr {$d1 + $dy}] [expr {$c2 + $dx}] [expr {$d2 + $dy}]]
}

# column k of a device, counted from the left
proc col {inst k} {
    lassign $::device($inst) cell row x1 y1 x2 y2
    set pitch [expr {($x2 - $x1 - 0.29) / $::fingers($cell)}]
    return [expr {$x1 + 0.145 + $k * $pitch}]
}

# the via pad of a column at its channel end
proc endpad {inst} {
    lassign $::device($inst) cell row x1 y1 x2 y2
    if {$row eq "upper"} {return [expr {$y1 + 0.16}]}
    return [expr {$y2 - 0.16}]
}

# The gate contacts are joined by a metal1 strap 0.32 um tall that grows away from the device,
# stretched to reach every x given. Short fingers need poly and li joined too, because their
# contact heads sit closer than the poly and li spacing. Returns the strap's centre line.
proc strap {inst args} {
    lassign $::device($inst) cell row x1 y1 x2 y2 c1 d1 c2 d2
    set left [expr {$c1 - 0.06}]
    set right [expr {$c2 + 0.06}]
    foreach x $args {
        set left [expr {min($left, $x - 0.16)}]
        set right [expr {max($right, $x + 0.16)}]
    }
    if {$row eq "upper"} {
        set top [expr {$d2 + 0.03}]
        set bottom [expr {$top - 0.32}]
    } else {
        set bottom [expr {$d1 - 0.03}]
        set top [expr {$bottom + 0.32}]
    }
    rect m1 $left $bottom $right $top
    if {$::fingers($cell) > 1 && $::length($cell) < 0.2} {
        rect poly [expr {$c1 - 0.08}] [expr {$d1 - 0.08}] [expr {$c2 + 0.08}] [expr {$d2 + 0.08}]
        rect li [expr {$c1 - 0.08}] $d1 [expr {$c2 + 0.08}] $d2
    }
    return [expr {($bottom + $top) / 2}]
}

# column k to a channel track, or to y
proc drop {inst k t} {
    set x [col $inst $k]
    set y [expr {[info exists ::track($t)] ? $::track($t) : $t}]
    vwire m2 $x [endpad $inst] $y
    via1 $x [endpad $inst]
    via1 $x $y
}

# a gate reached at x, to a channel track
proc gate {inst x t} {
    set y [strap $inst $x]
    vwire m2 $x $y $::track($t)
    via1 $x $y
    via1 $x $::track($t)
}

# an upper column joined straight across the channel to a lower one, with a via on a track
proc link {upper k lower j {t ""}} {
    set x [col $upper $k]
    vwire m2 $x [endpad $upper] [endpad $lower]
    via1 $x [endpad $upper]
    via1 $x [endpad $lower]
    if {$t ne ""} {via1 $x $::track($t)}
}

# an upper gate joined straight across the channel to a lower gate
proc gatelink {upper lower x {t ""}} {
    set y1 [strap $upper $x]
    set y2 [strap $lower $x]
    vwire m2 $x $y1 $y2
    via1 $x $y1
    via1 $x $y2
    if {$t ne ""} {via1 $x $::track($t)}
}

proc track {t x1 x2} {
    hwire m1 $::track($t) $x1 $x2
}

# a column stretched in metal1 to y, with a via there when asked
proc reach {inst k y {via ""}} {
    lassign $::device($inst) cell row x1 y1 x2 y2
    set x [col $inst $k]
    rect m1 [expr {$x - 0.115}] [expr {min($y, $y1)}] [expr {$x + 0.115}] [expr {max($y, $y2)}]
    if {$via ne ""} {via1 $x $y}
}

# columns joined over the row by metal2 at y
proc bridge {inst y args} {
    set xs [lmap k $args {col $inst $k}]
    hwire m2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    foreach x $xs {via1 $x $y}
}

# The delay nodes are so lightly loaded that each femtofarad of wire on delay1 adds about
# 0.1 ns to the window. Their drains are therefore drawn with short contact columns and without the
# generator's metal1, and take one contact at the channel side of that column. The inverters
# of the chain are drawn without gate contacts, and a poly line joins each inverter's gates
# across the channel, with one contact at its middle. A stage's drains meet in metal2 just
# right of the stage and run along the channel to that contact.
proc tip {inst} {
    lassign $::device($inst) cell row x1 y1 x2 y2
    lassign $::diff($cell) a1 b1 a2 b2
    lassign $::tip($cell) t1 u1 t2 u2
    if {$row eq "upper"} {return [expr {$y1 + $u1 - $b1 + 0.085}]}
    return [expr {$y2 + $u2 - $b2 - 0.085}]
}

proc contact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1 $x $y
}

proc stage {upper lower k next_upper next_lower} {
    set x [col $upper $k]
    set link [expr {$x + 0.3}]
    foreach inst [list $upper $lower] {
        set y [tip $inst]
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        via1 $x $y
        hwire m2 $y $x $link
    }
    vwire m2 $link [tip $upper] [tip $lower]
    lassign $::device($next_upper) cell row x1 top
    lassign $::device($next_lower) cell row x1 y1 x2 bottom
    set half [expr {$::length($cell) / 2}]
    set gates {}
    for {set f 0} {$f < $::fingers($cell)} {incr f} {
        set g [expr {([col $next_upper $f] + [col $next_upper [expr {$f + 1}]]) / 2}]
        rect poly [expr {$g - $half}] $bottom [expr {$g + $half}] $top
        lappend gates $g
    }
    set y [expr {$::channel / 2}]
    set g [lindex $gates 0]
    rect poly [expr {$g - $half}] [expr {$y - 0.165}] [expr {[lindex $gates end] + $half}] [expr {$y + 0.165}]
    contact $g $y
    hwire m2 $y $link $g
}

# DEVICES
place xbiasm2 clk2_nfet_lvt_w8_l0p5 lower 0.0
place xbiasm1 clk2_nfet_lvt_w48_l0p5 lower 2.35
place xstartp clk2_pfet_w0p42_l6p5 upper 12.1
place xstartn clk2_nfet_lvt_w16_l0p5 lower 12.6
place xstarty clk2_nfet_lvt_w0p42_l0p5 lower 16.6
place xstartbias clk2_nfet_w0p42_l1 lower 18.1

place xgatepe clk2_pfet_w2 upper 20.8
place xgatene clk2_nfet_w4 lower 20.6
place xgatepc clk2_pfet_w2 upper 22.3
place xgatenc clk2_nfet_w4 lower 22.26
place xclk1p clk2_pfet_w4 upper 23.8
place xclk1n clk2_nfet_w2 lower 24.28

place xtailpass clk2_pfet_w8 upper 25.7
place xtaildown clk2_nfet_lvt_w16 upper 29.77
place xtailup clk2_pfet_w2 upper 33.9
place xreleasep clk2_pfet_w1 upper 35.1
place xreleasen clk2_nfet_w1 lower 35.1

place xbiasp2 clk2_pfet_lvt_w1p5_l0p5 upper 36.4
place xbiasp1 clk2_pfet_lvt_w6_l0p5 upper 37.8
place xdelay1c clk2_pfet_lvt_w3p4_l0p5 upper 40.1
place xdelay1n clk2_nfet_w1_chain lower 40.45

place xdelay2p clk2_pfet_w1_stage upper 41.6
place xdelay2n clk2_nfet_w1_stage lower 41.6
place xdelay3p clk2_pfet_w1_stage upper 42.6
place xdelay3n clk2_nfet_w1_stage lower 42.6
place xdelay4p clk2_pfet_w4_stage upper 43.6
place xdelay4n clk2_nfet_w4_stage lower 43.6

place xsensep clk2_pfet_lvt_w1p5_l0p5 upper 46.6
place xstartkill clk2_nfet_lvt_w1 lower 48.3
place xsensen clk2_nfet_w0p42_l12 lower 50.0

place xreturnp clk2_pfet_w1 upper 49.4
place xreturnn clk2_nfet_w1_up upper 51.0

# BIAS LINES
# bias and y run on metal2 under the NMOS row, clear of the channel, from the bias core to
# the mirrors, and bias goes on to the start-up sense. bias lies nearer the row, so its drops
# cross no other line, and y is met in metal1 where it must cross bias.
set line(bias) -2.4
set line(y) -3.4

# BIAS CORE
# x runs from the sources of xbiasm2 to the reference past the left end of the lower rail,
# and through the channel to the gates of xbiasm1, xstartn and xstartp. xbiasm2's gate takes y
# from a drain of xbiasm1. startup also leaves the core left of xstartp for xstartkill.
strap xbiasm1 [expr {([col xstartn 0] + [col xstartn 1]) / 2}]
gatelink xstartp xstartn [col xstartn 2]
gate xbiasm1 [col xbiasm1 0] 1
drop xbiasm2 2 1
track 1 [col xbiasm2 2] [col xbiasm1 0]
bridge xbiasm2 -1.0 0 2
hwire m2 -1.0 -1.3 [col xbiasm2 0]
via1 -1.3 -1.0
gate xbiasm2 1.2 2
drop xbiasm1 1 2
track 2 1.2 [col xbiasm1 1]
bridge xbiasm1 $line(y) 1 3 5 7 9 11
reach xstarty 1 $line(y) via
via1 [col xbiasm2 1] $line(bias)
reach xstarty 0 $line(bias) via
reach xstartbias 0 $line(bias) via
drop xstartp 0 1
bridge xstartn -1.2 1 3
drop xstartn 1 1
strap xstarty [expr {([col xstartbias 0] + [col xstartbias 1]) / 2}]
gate xstartbias [col xstartbias 0] 1
track 1 [col xstartp 0] [col xstartbias 0]

# CLOCK GATE
gatelink xgatepe xgatene [expr {[col xgatene 2] - 0.205}]
gatelink xgatepc xgatenc [expr {[col xgatenc 1] - 0.485}]
drop xgatepe 0 1
link xgatepc 1 xgatenc 1 1
bridge xgatene -1.0 1
bridge xgatenc -1.0 0 2
hwire m2 -1.0 [col xgatene 1] [col xgatenc 0]
gate xclk1p [col xclk1p 0] 1
strap xtailpass [col xclk1p 2]
gate xclk1n [expr {[col xclk1n 1] + 0.02}] 1
track 1 [col xgatepe 0] [expr {[col xclk1n 1] + 0.02}]

# CLK1
link xclk1p 1 xclk1n 0 3
gate xtaildown [col xtaildown 2] 3
strap xtailup [col xreleasep 0]
gatelink xreleasep xreleasen [expr {[col xreleasen 1] - 0.46}] 3
track 3 [col xclk1p 1] [expr {[col xreleasen 1] - 0.46}]

# TAIL GATE DRIVER
# The sources of xtailpass and xtaildown meet above the devices on the tap of the xtaildown
# p-well, and one drop takes bias down to its line.
bridge xtailpass [expr {$channel + 1.35}] 1 3
bridge xtaildown [expr {$channel + 2.0}] 1 3
drop xtailpass 3 1
drop xtaildown 1 1
drop xtailup 0 1
vwire m2 [col xtailpass 0] [endpad xtailpass] $line(bias)
via1 [col xtailpass 0] [endpad xtailpass]

# MIRRORS
# xbiasp1 is diode-connected where its drain crosses the joined gate strap.
set x [col xbiasp1 1]
set y [strap xbiasp1 [col xbiasp2 0] [expr {([col xbiasp2 0] + [col xbiasp2 1]) / 2}]]
vwire m2 $x [endpad xbiasp1] $line(bias)
via1 $x [endpad xbiasp1]
via1 $x $y
hwire m2 $line(bias) [col xbiasm2 1] $x
set x [col xbiasp2 1]
vwire m2 $x [endpad xbiasp2] -1.0
via1 $x [endpad xbiasp2]
via1 $x -1.0
vwire m1 $x -1.0 $line(y)
via1 $x $line(y)
hwire m2 $line(y) [col xbiasm1 1] $x

# TAIL GATE AND RELEASE
gate xdelay1c [expr {[col xdelay1c 0] - 0.345}] 1
track 1 [col xtailpass 3] [expr {[col xdelay1c 0] - 0.345}]
link xreleasep 1 xreleasen 1 2
gate xdelay1n [expr {[col xdelay1n 0] - 0.1}] 2
track 2 [col xreleasep 1] [expr {[col xdelay1n 0] - 0.1}]

# DELAY CHAIN
# clk2b takes the same step right of the last stage, past its outer supply column.
stage xdelay1c xdelay1n 1 xdelay2p xdelay2n
stage xdelay2p xdelay2n 1 xdelay3p xdelay3n
stage xdelay3p xdelay3n 1 xdelay4p xdelay4n
set x [col xdelay4p 1]
set link [expr {[col xdelay4p 2] + 0.3}]
foreach inst {xdelay4p xdelay4n} {
    set y [endpad $inst]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1 $x $y
    hwire m2 $y $x $link
}
vwire m2 $link [endpad xdelay4p] [endpad xdelay4n]

# START-UP SENSE
# The sense devices sit past the chain. bias comes along its line and up to the xsensep gate,
# and startup runs back to the core on metal2 above the upper rail, where no other line goes.
set x 46.2
set y [strap xsensep $x]
hwire m2 $line(bias) [col xbiasp1 1] $x
vwire m2 $x $line(bias) $y
via1 $x $line(bias)
via1 $x $y
drop xsensep 0 [strap xstartkill [col xsensep 0]]
via1 [col xsensep 0] $track(2)
drop xsensen 0 2
track 2 [col xsensep 0] [col xsensen 0]
set x 54.0
set y [strap xsensen $x]
vwire m2 $x $y $vdd_rail
via1 $x $y
via1 $x $vdd_rail
set x [col xstartkill 1]
set y 14.0
vwire m2 $x [endpad xstartkill] $y
via1 $x [endpad xstartkill]
hwire m2 $y 11.5 $x
vwire m2 11.5 $track(1) $y
via1 11.5 $track(1)
track 1 11.5 [col xstartp 0]

# RETURN INVERTER
# clk2b reaches both gates on track 3 from the chain's output step. The drains meet in metal2
# above the devices, and the NMOS source drops in metal2 past the sense NMOS to the lower rail.
set x [expr {([col xreturnp 0] + [col xreturnp 1]) / 2}]
strap xreturnn $x
gate xreturnp $x 3
via1 [expr {[col xdelay4p 2] + 0.3}] $track(3)
track 3 [expr {[col xdelay4p 2] + 0.3}] $x
set y [expr {$channel + 0.75}]
bridge xreturnp $y 1
bridge xreturnn $y 0
hwire m2 $y [col xreturnp 1] [col xreturnn 0]
set x [col xreturnn 1]
set y [expr {$channel + 0.2}]
via1 $x $y
vwire m2 $x $y $vss_rail
via1 $x $vss_rail

# SUPPLIES
# Sources run straight to the rails. The rails lie on their tap strips.
foreach {inst columns} {
    xstartp 1 xgatepe 1 xgatepc 0 xclk1p {0 2} xtailup 1 xreleasep 0 xbiasp2 0 xbiasp1 {0 2}
    xdelay1c 0 xdelay2p 0 xdelay3p 0 xdelay4p {0 2} xsensep 1 xreturnp 0
} {
    foreach k $columns {reach $inst $k $vdd_rail}
}
foreach {inst columns} {
    xstartn {0 2 4} xbiasm1 {0 2 4 6 8 10 12} xgatene {0 2} xclk1n 1 xreleasen 0 xstartbias 1
    xdelay1n 0 xdelay2n 0 xdelay3n 0 xdelay4n {0 2} xstartkill 0 xsensen 1
} {
    foreach k $columns {reach $inst $k $vss_rail}
}
rect m1 -1.2 [expr {$vdd_rail - 0.24}] 54.4 [expr {$vdd_rail + 0.24}]
rect m1 -0.6 [expr {$vss_rail - 0.24}] 63.0 [expr {$vss_rail + 0.24}]
foreach {tap diffusion y x1 x2} [list nsc nsd $vdd_rail 11.8 48.0 psc psd $vss_rail -0.3 62.8] {
    rect $diffusion $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect $tap [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

# WELLS
# xtaildown sits in a hole of the PMOS well over deep n-well, so its p-well is its own. The
# tap of that well is bias and joins the sources of xtailpass and xtaildown above them.
rect nwell 11.6 [expr {$channel - 0.5}] 50.4 9.4
rect nwell 28.0 0.57 33.75 [expr {$channel - 0.5}]
rect dnwell 28.4 0.97 33.35 8.73
box values 29.43um 2.0um 32.32um 7.7um
erase nwell
set y 7.15
rect psd 29.65 [expr {$y - 0.205}] 32.1 [expr {$y + 0.205}]
rect psc 29.77 [expr {$y - 0.085}] 31.98 [expr {$y + 0.085}]
rect li 29.69 [expr {$y - 0.085}] 32.06 [expr {$y + 0.085}]
rect mcon 29.85 [expr {$y - 0.085}] 31.9 [expr {$y + 0.085}]
hwire m1 $y [col xtailpass 0] [col xtaildown 4]
foreach k {0 2 4} {
    reach xtailpass $k $y
    reach xtaildown $k $y
}

# RESISTOR
# The kit's generators for res_high_po come in fixed widths only. The 1.41 um one draws the
# 1 um body as asked, and Magic extracts it as sky130_fd_pr__res_high_po w=1 l=55. The
# reference lies under the lower rail, x at its left end and vss at its right.
box values 27.78um -6.3um 27.78um -6.3um
getcell clk2_res 90 child 0 0
rect m1 -1.46 -6.6 -1.14 -0.84
rect m1 56.6 -6.6 57.0 $vss_rail

# CAPACITORS
# Both top plates are bias and meet in metal4, and one island takes them down to the tap of
# the xtaildown p-well. The 22 um capacitor covers the bias core and the clock gate, clear of
# the chain, whose nets it would load. It is mirrored, so that the generator's metal4 strip
# on its bottom plate faces away from the small one. The small one's bottom plate drops to
# the clk1b drain of xgatepc.
box values 9.95um 4.2um 9.95um 4.2um
getcell clk2_cap_22 h child 0 0
via2 -1.0 $vdd_rail
via1 -1.0 $vdd_rail
box values 27.605um 12.0um 27.605um 12.0um
getcell clk2_cap_3p55 child 0 0
rect m4 21.3 12.3 25.4 12.9
rect m3 23.1 11.5 23.7 12.9
via3 23.4 12.6
via2 23.4 11.8
vwire m2 23.4 11.8 7.15
hwire m2 7.15 23.4 [col xtailpass 0]
via1 [col xtailpass 0] 7.15
via2 29.2 13.3
hwire m2 13.3 [col xgatepc 1] 29.2
vwire m2 [col xgatepc 1] 13.3 4.3
via1 [col xgatepc 1] 4.3

# The return capacitor sits above the sense devices, clear of the chain. Its top plate drops
# through an island below it onto the bias line that feeds the xsensep gate, and its bottom
# plate is stretched past its right edge and drops to the return inverter's drains.
box values 47.0um 13.7um 47.0um 13.7um
getcell clk2_cap_4p15 child 0 0
rect m4 45.9 9.7 46.5 13.7
rect m3 45.9 9.25 46.5 10.1
via3 46.2 9.9
via2 46.2 9.45
vwire m2 46.2 [strap xsensep 46.2] 9.45
rect m3 49.9 11.5 50.6 12.2
via2 50.3 11.85
vwire m2 50.3 11.85 [expr {$channel + 0.75}]

# PORTS
foreach {port layer x y} [list \
    clk m2 [expr {[col xgatenc 1] - 0.485}] $track(2) \
    en m2 [expr {[col xgatene 2] - 0.205}] $track(2) \
    clk1b m1 22.0 $track(1) \
    clk2b m2 [expr {[col xdelay4p 2] + 0.3}] $track(2) \
    tailgate m1 31.0 $track(1) \
    bias m2 22.0 $line(bias) \
    vdd m1 12.0 $vdd_rail \
    vss m1 0.0 $vss_rail \
] {
    box values ${x}um ${y}um ${x}um ${y}um
    label $port c $layer
}

gds write build/gds/clk2_delay.gds
