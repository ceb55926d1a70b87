cellname create zcd_inswitch
load zcd_inswitch
snap internal

# HELPERS
# Every coordinate is in um, with x = 0 on the axis between the inp and inn switches.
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

# Place a kit transistor with the centre of its gate at x, y. The generator reuses one
# cell for equal parameters, and a cell with a gate contact on one side only is not
# centred on its diffusion, so the centre is read from the cell's own gate layer.
proc device {name type x y w args} {
    set before [cellname list children zcd_inswitch]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l 0.15 nf 1 guard 0 {*}$args
    set key [list $type $w {*}$args]
    foreach child [cellname list children zcd_inswitch] {
        if {[lsearch -exact $before $child] < 0} { dict set ::generated $key $child }
    }
    load [dict get $::generated $key]
    select top cell
    lassign [box values] llx lly
    box values -100000 -100000 100000 100000
    select area [string range $type 0 3]
    lassign [select bbox] gllx glly gurx gury
    select clear
    load zcd_inswitch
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

# Poly contact up to metal1, centred at x, y
proc poly_contact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# ROWS
set switch_y 0.0
set strap_y 0.9
set vss_y -1.7
set inverter_n_y -2.61
set inverter_gate_y -3.35
set inverter_p_y -4.32
set vdd_y -5.5
set top_y 1.6
set edge 3.1

# SWITCHES
# Mirrored about x = 0: xmiso and xmsht on the inp side, the always-on xmdum and the
# off xmoff on the inn side, with the shorting switch and its off image next to the axis
# so that both reach vcal there.
set outer 1.9
set inner 0.7
device xmiso nfet_01v8 -$outer $switch_y 1 topc 0 botc 1
device xmsht nfet_01v8 -$inner $switch_y 1 topc 0 botc 1
device xmoff nfet_01v8 $inner $switch_y 1 topc 0 botc 1
device xmdum nfet_01v8 $outer $switch_y 1 topc 0 botc 1
set gate_bar [gate_y nfet_01v8 [expr {$switch_y - 0.5}] bottom]

foreach side {-1 1} {
    set far [expr {($outer + 0.24) * $side}]
    set middle_outer [expr {($outer - 0.24) * $side}]
    set middle_inner [expr {($inner + 0.24) * $side}]
    set near [expr {($inner - 0.24) * $side}]
    set leave [expr {1.3 * $side}]

    # inp_int or inn_int between the two switches, out on metal3 at the top
    vwire metal1 $middle_outer $switch_y $strap_y 0.23
    vwire metal1 $middle_inner $switch_y $strap_y 0.23
    hwire metal1 $strap_y $middle_outer $middle_inner
    via1 $leave $strap_y
    via2 $leave $strap_y
    vwire metal3 $leave $strap_y $top_y 0.4

    # inp or inn out to the side on metal2
    via1 $far $switch_y
    hwire metal2 $switch_y $far [expr {$edge * $side}]

    # vcal column
    vwire metal1 $near $switch_y $strap_y 0.23

    # gate bars with their drops, shortb and shortd on the inp side, vdd and vss on the inn side
    foreach x [list [expr {$outer * $side}] [expr {$inner * $side}]] {
        hwire metal1 $gate_bar [expr {$x - 0.16}] [expr {$x + 0.16}]
        via1 $x $gate_bar
    }
}

# vcal joins the two inner switches on the axis and leaves at the top.
hwire metal1 $strap_y [expr {-$inner + 0.24}] [expr {$inner - 0.24}]
via1 0 $strap_y
via2 0 $strap_y
vwire metal3 0 $strap_y $top_y 0.4

# The inn side's gates drop to their rails in the columns of shortb and shortd, so that
# inn_int sees the same gate wiring as inp_int.
vwire metal2 $outer $gate_bar $vdd_y 0.2
via1 $outer $vdd_y
vwire metal2 $inner $gate_bar $vss_y 0.2
via1 $inner $vss_y

# SHORT INVERTERS
# Below the switches, under the inp side. The gates of each nfet and pfet are joined in
# poly, so that the drains can meet on metal1 straight across the gap, and the input
# contact sits to the left of the gate.
set first -2.14
set second -0.94
foreach {name_n name_p x} [list xmi1n xmi1p $first xmi2n xmi2p $second] {
    device $name_n nfet_01v8 $x $inverter_n_y 0.42 topc 0 botc 0
    device $name_p pfet_01v8 $x $inverter_p_y 0.84 topc 0 botc 0
    rect poly [expr {$x - 0.075}] [expr {$inverter_p_y + 0.42}] [expr {$x + 0.075}] [expr {$inverter_n_y - 0.21}]
    rect poly [expr {$x - 0.6}] [expr {$inverter_gate_y - 0.1}] $x [expr {$inverter_gate_y + 0.1}]
    poly_contact [expr {$x - 0.6}] $inverter_gate_y

    # drains across the gap, sources to the rails
    vwire metal1 [expr {$x + 0.24}] $inverter_n_y $inverter_p_y 0.23
    vwire metal1 [expr {$x - 0.24}] $inverter_n_y $vss_y 0.23
    vwire metal1 [expr {$x - 0.24}] $inverter_p_y $vdd_y 0.23

    # output up to its switch gate
    via1 [expr {$x + 0.24}] $inverter_n_y
    vwire metal2 [expr {$x + 0.24}] $inverter_n_y $gate_bar 0.2
}

# short in from the left edge, shortb across to the second inverter
hwire metal1 $inverter_gate_y -$edge [expr {$first - 0.6}]
hwire metal1 $inverter_gate_y [expr {$first + 0.24}] [expr {$second - 0.6}]

# WELLS, TAPS AND RAILS
rect nwell -$edge [expr {$vdd_y - 0.55}] $edge [expr {$inverter_p_y + 0.75}]
tap p [expr {-$edge + 0.3}] [expr {$edge - 0.3}] $vss_y
tap n [expr {-$edge + 0.3}] [expr {$edge - 0.3}] $vdd_y
hwire metal1 $vss_y [expr {-$edge + 0.3}] [expr {$edge - 0.3}] 0.6
hwire metal1 $vdd_y [expr {-$edge + 0.3}] [expr {$edge - 0.3}] 0.6

# PORTS
set ports [list \
    inp metal2 -$edge $switch_y \
    inn metal2 $edge $switch_y \
    vcal metal3 0 $top_y \
    short metal1 -$edge $inverter_gate_y \
    inp_int metal3 -1.3 $top_y \
    inn_int metal3 1.3 $top_y \
    vdd metal1 [expr {$edge - 0.2}] $vdd_y \
    vss metal1 [expr {$edge - 0.2}] $vss_y]
set index 0
foreach {name layer x y} $ports {
    incr index
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
}

select top cell
gds write zcd_inswitch.gds
quit -noprompt
