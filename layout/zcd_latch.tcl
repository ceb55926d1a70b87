cellname create zcd_latch
load zcd_latch
snap internal

# HELPERS
# Every coordinate is in um, with x = 0 on the axis of the input pair.
proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.32}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.32}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Place a kit transistor with the centre of its gates at x, y. The generator reuses one
# cell for equal parameters, and a cell with a gate contact on one side only is not
# centred on its diffusion, so the centre is read from the cell's own gate layer.
proc device {name type x y w nf args} {
    set before [cellname list children zcd_latch]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l 0.15 nf $nf guard 0 {*}$args
    set key [list $type $w $nf {*}$args]
    foreach child [cellname list children zcd_latch] {
        if {[lsearch -exact $before $child] < 0} { dict set ::generated $key $child }
    }
    load [dict get $::generated $key]
    select top cell
    lassign [box values] llx lly
    box values -100000 -100000 100000 100000
    select area [string range $type 0 3]
    lassign [select bbox] gllx glly gurx gury
    select clear
    load zcd_latch
    select cell $name
    set dx [expr {round($x * 200) - ($gllx + $gurx) / 2}]
    set dy [expr {round($y * 200) - ($glly + $gury) / 2}]
    move to [expr {$dx + $llx}]i [expr {$dy + $lly}]i
    select clear
}
set generated {}

# A gate contact bar, 0.32 um tall, over the kit's poly contact above or below
# the diffusion edge at edge.
proc gate_y {type edge side} {
    set offset [expr {$type eq "pfet_01v8" ? 0.32 : 0.31}]
    return [expr {$side eq "top" ? $edge + $offset : $edge - $offset}]
}

proc tap {kind x1 x2 y} {
    set diff [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    set cont [expr {$kind eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect locali [expr {$x1 + 0.05}] [expr {$y - 0.17}] [expr {$x2 - 0.05}] [expr {$y + 0.17}]
    rect $cont [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
}

proc vtap {kind x y1 y2} {
    set diff [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    set cont [expr {$kind eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
    rect $diff [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect locali [expr {$x - 0.17}] [expr {$y1 + 0.05}] [expr {$x + 0.17}] [expr {$y2 - 0.05}]
    rect $cont [expr {$x - 0.085}] [expr {$y1 + 0.15}] [expr {$x + 0.085}] [expr {$y2 - 0.15}]
    rect viali [expr {$x - 0.085}] [expr {$y1 + 0.15}] [expr {$x + 0.085}] [expr {$y2 - 0.15}]
    vwire metal1 $x [expr {$y1 + 0.15}] [expr {$y2 - 0.15}] 0.32
}

# ROWS
# Row heights are set by the diffusion edges that face each routing channel.
set vdd_top 9.3
set tail_y 7.32
set pair_y 0.0
set c_top -4.8
set d_top -12.31
set vss_mid -13.9
set e_bot -15.6
set f_top -18.72
set vdd_mid -21.7
set g_top -22.6
set h_top -28.1
set vss_bot -31.1

# TAIL
# The tail reaches the pair down two equal legs outside the gate wiring.
device xmtail pfet_01v8 0 $tail_y 2 1 topc 0 botc 1
vwire metal1 -0.24 [expr {$tail_y + 1.0}] $vdd_top 0.23
set bar [gate_y pfet_01v8 [expr {$tail_y - 1.0}] bottom]
via1 0 $bar
via2 0 $bar
via3 0 $bar
set leg_y [expr {$tail_y - 0.5}]
via1 0.24 $leg_y
hwire metal2 $leg_y -3.0 3.0
vwire metal2 -3.0 $leg_y 1.4 0.2
vwire metal2 3.0 $leg_y 1.4 0.2

# INPUT PAIR
# One diffusion of ten fingers, a dummy at each end and A B B A in pairs between them:
# xminp (A, gate inp, drain xn) takes the outer pairs and xminn (B, gate inn, drain xp)
# the inner ones. Each dummy has the tail on both sides and its gate on VDD, so the
# outer A fingers see a gate beside them as the inner fingers do.
device xminpn pfet_01v8 0 $pair_y 4 10
set pitch 0.48
set strap_top 0.4
foreach j {4 6} { via1 [expr {($j - 5) * $pitch}] $strap_top }
hwire metal2 $strap_top -4.24 1.44
foreach j {2 8} { via1 [expr {($j - 5) * $pitch}] -$strap_top }
hwire metal2 -$strap_top -1.44 4.24

# The lower tail strap only balances the drain straps, which lie between the two.
foreach y {1.4 -1.4} {
    foreach j {0 1 3 5 7 9 10} { via1 [expr {($j - 5) * $pitch}] $y }
    hwire metal2 $y -3.0 3.0
}

# Odd fingers have their poly contact below the diffusion, even fingers above. The
# dummies' gates run out to the VDD tracks, each across one inp and one inn track.
foreach {finger net} {1 dummy 2 A 3 A 4 B 5 B 6 B 7 B 8 A 9 A 10 dummy} {
    set x [expr {($finger - 5.5) * $pitch}]
    if {$finger % 2} {
        set pad [gate_y pfet_01v8 -2.0 bottom]
        set track [dict get {A -4.0 B -3.2 dummy -4.8} $net]
    } else {
        set pad [gate_y pfet_01v8 2.0 top]
        set track [dict get {A 3.2 B 4.0 dummy 4.8} $net]
    }
    via1 $x $pad
    vwire metal2 $x $pad $track 0.2
    via2 $x $track
}

# Each input has an outer gate track on one side of the pair and an inner one on the
# other. Every track spans the whole pair and ends under the other input's metal4, so
# inp and inn cross the same wires.
foreach y {4.0 3.2 -3.2 -4.0} { hwire metal3 $y -2.6 2.6 0.4 }
foreach {x y} {-2.6 3.2 -2.6 -4.0 2.6 4.0 2.6 -3.2} { via3 $x $y }
vwire metal4 -2.6 -4.0 4.0 0.4
vwire metal4 2.6 -4.0 4.0 0.4

# VDD tracks outside the gate tracks keep the tail above and sp and sn below from
# coupling more to the outer input than to the inner one.
foreach y {4.8 -4.8} {
    hwire metal3 $y -5.2 5.2 0.4
    foreach x {-5.2 5.2} {
        via1 $x $y
        via2 $x $y
    }
}

# CROSS-COUPLED PAIR AND RESETS
# Mirrored about x = 0: the sp side (xp, sp) on the left, the sn side on the right.
set c_y [expr {$c_top - 1.0}]
set c_pad [gate_y pfet_01v8 [expr {$c_top - 2.0}] bottom]
set d_pad [gate_y nfet_01v8 $d_top top]
set track_cross_sp -8.0
set track_cross_sn -8.8
set track_drain -9.6
set track_gate -10.4
device xmcpp pfet_01v8 -4.0 $c_y 2 1 topc 0 botc 1
device xmcpn pfet_01v8 4.0 $c_y 2 1 topc 0 botc 1
device xmcnp nfet_01v8 -4.0 [expr {$d_top - 0.5}] 1 1 topc 1 botc 0
device xmcnn nfet_01v8 4.0 [expr {$d_top - 0.5}] 1 1 topc 1 botc 0
device xmrxp nfet_01v8 -2.4 [expr {$d_top - 0.5}] 1 1 topc 1 botc 0
device xmrxn nfet_01v8 2.4 [expr {$d_top - 0.5}] 1 1 topc 1 botc 0
device xmrsp nfet_01v8 -0.8 [expr {$d_top - 0.25}] 0.5 1 topc 1 botc 0
device xmrsn nfet_01v8 0.8 [expr {$d_top - 0.25}] 0.5 1 topc 1 botc 0

# Each of sp and sn keeps to its own side on the drain track and on the gate track, and
# the two swap sides only across the axis, on two short tracks of equal length at the
# top, away from clkd. Every other wire has its mirror image on the other net.
foreach side {-1 1} {
    set x [expr {4.0 * $side}]
    set inner [expr {3.76 * $side}]
    set outer [expr {4.24 * $side}]
    set reset [expr {0.56 * $side}]
    set jog [expr {-1.2 * $side}]
    set cross [expr {$side < 0 ? $track_cross_sp : $track_cross_sn}]

    # xp or xn down to the pfet source, then across to the reset drain's column just
    # below it, so that it runs beside the sp or sn column for as little as possible
    set jog_y [expr {$c_y - 0.5}]
    vwire metal2 $outer $strap_top $jog_y 0.2
    via1 $outer $c_y
    via2 $outer $jog_y
    hwire metal3 $jog_y $outer [expr {2.64 * $side}] 0.4
    via2 [expr {2.64 * $side}] $jog_y
    via1 [expr {2.64 * $side}] [expr {$d_top - 0.5}]
    vwire metal2 [expr {2.64 * $side}] [expr {$d_top - 0.5}] $jog_y 0.2

    # sp or sn: pfet drain, nfet drain, reset drain
    via1 $inner $c_y
    via1 $inner [expr {$d_top - 0.5}]
    vwire metal2 $inner $c_y [expr {$d_top - 0.5}] 0.2
    via2 $inner $track_drain
    via1 $reset [expr {$d_top - 0.25}]
    vwire metal2 $reset [expr {$d_top - 0.25}] $track_cross_sp 0.2
    via2 $reset $track_drain
    hwire metal3 $track_drain $inner $reset 0.4

    # across the axis, then out along the gate track to the other side's gates
    via2 $reset $cross
    hwire metal3 $cross $reset $jog 0.4
    via2 $jog $cross
    vwire metal2 $jog $track_cross_sp $track_gate 0.2
    via2 $jog $track_gate
    hwire metal3 $track_gate $jog [expr {-4.9 * $side}] 0.4

    # gates of this side, fed from the gate track
    hwire metal1 $c_pad [expr {$x - 0.16}] [expr {$x + 0.16}]
    vwire metal1 $x $c_pad $d_pad
    hwire metal1 $d_pad [expr {$x - 0.16}] [expr {$x + 0.16}]
    hwire metal1 $track_gate $x [expr {4.9 * $side}]
    via1 [expr {4.9 * $side}] $track_gate
    via2 [expr {4.9 * $side}] $track_gate

    # sources to VSS
    foreach source {4.24 2.16 1.04} {
        set w [expr {$source == 1.04 ? 0.5 : 1.0}]
        vwire metal1 [expr {$source * $side}] [expr {$d_top - $w}] $vss_mid 0.23
    }
}

# clkd bar over the four reset gates
set clkd_leg 3.4
hwire metal1 $d_pad -3.1 3.1
foreach side {-1 1} {
    via1 [expr {3.1 * $side}] $d_pad
    via2 [expr {3.1 * $side}] $d_pad
    via3 [expr {3.1 * $side}] $d_pad
    hwire metal4 $d_pad [expr {3.1 * $side}] [expr {$clkd_leg * $side}] 0.4
}

# HOLD LATCH AND OUTPUT BUFFER
# Columns from the axis out: sp or sn gate, the cross-fed gate, the buffer.
set e_pad [gate_y nfet_01v8 $e_bot bottom]
set f_pad [gate_y pfet_01v8 $f_top top]
set f_y [expr {$f_top - 1.0}]
set track_hold [expr {$e_bot - 1.2}]
set track_cross_q [expr {$e_bot - 2.0}]
set track_cross_qb [expr {$e_bot - 2.8}]
device xmb1n nfet_01v8 -1.0 [expr {$e_bot + 0.25}] 0.5 1 topc 0 botc 1
device xmb2n nfet_01v8 -2.4 [expr {$e_bot + 0.25}] 0.5 1 topc 0 botc 1
device xmon nfet_01v8 -3.8 [expr {$e_bot + 0.5}] 1 1 topc 0 botc 1
device xmq1n nfet_01v8 1.0 [expr {$e_bot + 0.25}] 0.5 1 topc 0 botc 1
device xmq2n nfet_01v8 2.4 [expr {$e_bot + 0.25}] 0.5 1 topc 0 botc 1
device xmdn nfet_01v8 3.8 [expr {$e_bot + 0.5}] 1 1 topc 0 botc 1
device xmb1p pfet_01v8 -1.0 $f_y 2 1 topc 1 botc 0
device xmb2p pfet_01v8 -2.4 $f_y 2 1 topc 1 botc 0
device xmop pfet_01v8 -3.8 $f_y 2 1 topc 1 botc 0
device xmq1p pfet_01v8 1.0 $f_y 2 1 topc 1 botc 0
device xmq2p pfet_01v8 2.4 $f_y 2 1 topc 1 botc 0
device xmdp pfet_01v8 3.8 $f_y 2 1 topc 1 botc 0

# q and qb swap sides across the axis in the same way as sp and sn.
foreach side {-1 1} {
    set cross [expr {$side < 0 ? $track_cross_qb : $track_cross_q}]
    set e_small [expr {$e_bot + 0.25}]
    set e_large [expr {$e_bot + 0.5}]

    # gate columns
    foreach column {1.0 2.4 3.8} {
        set x [expr {$column * $side}]
        hwire metal1 $e_pad [expr {$x - 0.16}] [expr {$x + 0.16}]
        vwire metal1 $x $e_pad $f_pad
        hwire metal1 $f_pad [expr {$x - 0.16}] [expr {$x + 0.16}]
    }

    # sp or sn from the reset drain into the first column
    hwire metal1 $e_pad [expr {1.0 * $side}] [expr {0.56 * $side}]
    vwire metal2 [expr {0.56 * $side}] [expr {$d_top - 0.25}] $e_pad 0.2
    via1 [expr {0.56 * $side}] $e_pad

    # q or qb: series pfet drain, both nfet drains
    via1 [expr {2.64 * $side}] $f_y
    via1 [expr {2.64 * $side}] $e_small
    vwire metal2 [expr {2.64 * $side}] $f_y $e_small 0.2
    via2 [expr {2.64 * $side}] $track_hold
    via1 [expr {1.24 * $side}] $e_small
    vwire metal2 [expr {1.24 * $side}] $e_small $track_cross_qb 0.2
    via2 [expr {1.24 * $side}] $track_hold
    hwire metal3 $track_hold [expr {1.24 * $side}] [expr {4.4 * $side}] 0.4

    # series node between the pfets
    via1 [expr {1.24 * $side}] $f_y
    via1 [expr {2.16 * $side}] $f_y
    hwire metal2 $f_y [expr {1.24 * $side}] [expr {2.16 * $side}]

    # buffer (out) or dummy (qd) drains
    via1 [expr {3.56 * $side}] $f_y
    via1 [expr {3.56 * $side}] $e_large
    vwire metal2 [expr {3.56 * $side}] $f_y $e_large 0.2

    # own node to the buffer gate, and across to the other side's series gate
    hwire metal1 $track_hold [expr {3.8 * $side}] [expr {4.4 * $side}]
    via1 [expr {4.4 * $side}] $track_hold
    via2 [expr {4.4 * $side}] $track_hold
    via2 [expr {1.24 * $side}] $cross
    hwire metal3 $cross [expr {1.24 * $side}] [expr {-1.9 * $side}] 0.4
    hwire metal1 $cross [expr {-2.4 * $side}] [expr {-1.9 * $side}]
    via1 [expr {-1.9 * $side}] $cross
    via2 [expr {-1.9 * $side}] $cross

    # sources to the rails
    foreach source {0.76 2.16 4.04} {
        set w [expr {$source == 4.04 ? 1.0 : 0.5}]
        vwire metal1 [expr {$source * $side}] [expr {$e_bot + $w}] $vss_mid 0.23
    }
    foreach source {0.76 4.04} {
        vwire metal1 [expr {$source * $side}] [expr {$f_top - 2.0}] $vdd_mid 0.23
    }
}

# CLOCK BUFFER
# The NOR's series pfets stand side by side, power_down at the VDD end, and its parallel
# nfets below them. power_down leaves on metal2 for the cell's edge, below the track that
# the analog part runs from the clk pad.
set g_pad_small [gate_y pfet_01v8 [expr {$g_top - 2.0}] bottom]
set g_pad_large [gate_y pfet_01v8 [expr {$g_top - 4.0}] bottom]
set h_pad [gate_y nfet_01v8 $h_top top]
set stack_y [expr {$g_top - 1.0}]
set power_down_x -3.8
set power_down_y [expr {$g_top - 4.0}]
device xmck0p pfet_01v8 $power_down_x $stack_y 2 1 topc 0 botc 1
device xmck1p pfet_01v8 -1.0 $stack_y 2 1 topc 0 botc 1
device xmck2p pfet_01v8 1.0 [expr {$g_top - 2.0}] 4 1 topc 0 botc 1
device xmck0n nfet_01v8 $power_down_x [expr {$h_top - 0.25}] 0.5 1 topc 1 botc 0
device xmck1n nfet_01v8 -1.0 [expr {$h_top - 0.25}] 0.5 1 topc 1 botc 0
device xmck2n nfet_01v8 1.0 [expr {$h_top - 1.0}] 2 1 topc 1 botc 0

# clk
hwire metal1 $g_pad_small -1.16 -0.84
vwire metal1 -1.0 $g_pad_small $h_pad
hwire metal1 $h_pad -1.16 -0.84
hwire metal1 [expr {$g_top - 3.0}] -1.0 -3.0

# power_down
hwire metal1 $g_pad_small [expr {$power_down_x - 0.16}] [expr {$power_down_x + 0.16}]
vwire metal1 $power_down_x $g_pad_small $h_pad
hwire metal1 $h_pad [expr {$power_down_x - 0.16}] [expr {$power_down_x + 0.16}]
via1 $power_down_x $power_down_y
hwire metal2 $power_down_y $power_down_x -6.4

# series node
hwire metal1 $stack_y [expr {$power_down_x + 0.24}] -1.24 0.23

# clkb
via1 -0.76 $stack_y
via1 -0.76 [expr {$h_top - 0.25}]
vwire metal2 -0.76 $stack_y [expr {$h_top - 0.25}] 0.2
via1 [expr {$power_down_x + 0.24}] [expr {$h_top - 0.25}]
hwire metal2 [expr {$h_top - 0.25}] [expr {$power_down_x + 0.24}] -0.76
hwire metal1 $g_pad_large 0.3 1.16
vwire metal1 1.0 $g_pad_large $h_pad
hwire metal1 $h_pad 0.84 1.16
via1 0.3 $g_pad_large
hwire metal2 $g_pad_large -0.76 0.3

# clkd, out to both legs on metal3
via1 1.24 [expr {$g_top - 2.0}]
via1 1.24 [expr {$h_top - 1.0}]
vwire metal2 1.24 [expr {$g_top - 2.0}] [expr {$h_top - 1.0}] 0.2
via2 1.24 [expr {$g_top - 2.0}]
hwire metal3 [expr {$g_top - 2.0}] -$clkd_leg $clkd_leg 0.4

# clkd climbs two legs clear of the axis, where a wire would lie over the inner fingers
# (inn) of the pair and beside the crossing of sp and sn.
foreach x [list -$clkd_leg $clkd_leg] {
    via3 $x [expr {$g_top - 2.0}]
    vwire metal4 $x [expr {$g_top - 2.0}] $bar 0.4
}
hwire metal4 $bar -$clkd_leg $clkd_leg 0.4

# sources to the rails
vwire metal1 [expr {$power_down_x - 0.24}] $g_top $vdd_mid 0.23
vwire metal1 0.76 $g_top $vdd_mid 0.23
vwire metal1 [expr {$power_down_x - 0.24}] [expr {$h_top - 0.5}] $vss_bot 0.23
vwire metal1 -1.24 [expr {$h_top - 0.5}] $vss_bot 0.23
vwire metal1 0.76 [expr {$h_top - 2.0}] $vss_bot 0.23

# WELLS, TAPS AND RAILS
rect nwell -5.7 -8.4 5.7 [expr {$vdd_top + 0.7}]
rect nwell -5.4 [expr {$g_top - 4.6}] 5.4 [expr {$e_bot - 1.6}]
tap n -5.3 5.3 $vdd_top
tap n -5.0 5.0 $vdd_mid
tap p -5.0 5.0 $vss_mid
tap p -5.0 5.0 $vss_bot
foreach x {-5.2 5.2} {
    vtap n $x -7.0 [expr {$vdd_top - 0.7}]
    rect nsubdiff [expr {$x - 0.25}] [expr {$vdd_top - 0.8}] [expr {$x + 0.25}] $vdd_top
    vwire metal1 $x [expr {$vdd_top - 0.9}] $vdd_top 0.32
}
hwire metal1 $vdd_top -6.4 5.3 0.6
hwire metal1 $vdd_mid -6.4 5.0 0.6
hwire metal1 $vss_mid -5.0 6.4 0.6
hwire metal1 $vss_bot -5.0 6.4 0.6
vwire metal1 -6.4 $vdd_mid $vdd_top 0.6
vwire metal1 6.4 $vss_bot $vss_mid 0.6

# PORTS
proc port {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}
port inp metal4 -2.6 0
port inn metal4 2.6 0
port clk metal1 -2.9 [expr {$g_top - 3.0}]
port power_down metal2 -6.3 $power_down_y
port out metal2 -3.56 [expr {$e_bot - 0.8}]
port vdd metal1 -6.4 0
port vss metal1 6.4 [expr {$vss_bot + 9.5}]

gds write zcd_latch.gds
quit -noprompt
