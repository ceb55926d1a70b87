cellname create zcd_bias
load zcd_bias
snap internal

# HELPERS
# Every coordinate is in um, with x = 0 between the diode and its output.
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

# Place a kit MIM capacitor with the generator's origin at x, y. The plate's centre
# lies 0.73 um left of the origin, and the bottom plate comes up to metal4 on the right.
proc capacitor {name x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# Place a kit transistor of one finger with the centre of its gate at x, y. The
# generator reuses one cell for equal parameters, and a cell with a gate contact on one
# side only is not centred on its diffusion, so the centre is read from the cell's own
# gate layer.
proc device {name type x y w l args} {
    set before [cellname list children zcd_bias]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 guard 0 {*}$args
    set key [list $type $w $l {*}$args]
    foreach child [cellname list children zcd_bias] {
        if {[lsearch -exact $before $child] < 0} { dict set ::generated $key $child }
    }
    load [dict get $::generated $key]
    select top cell
    lassign [box values] llx lly
    box values -100000 -100000 100000 100000
    select area [string range $type 0 3]
    lassign [select bbox] gllx glly gurx gury
    select clear
    load zcd_bias
    select cell $name
    set dx [expr {round($x * 200) - ($gllx + $gurx) / 2}]
    set dy [expr {round($y * 200) - ($glly + $gury) / 2}]
    move to [expr {$dx + $llx}]i [expr {$dy + $lly}]i
    select clear
}
set generated {}

proc tap {kind x1 x2 y} {
    set diff [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    set cont [expr {$kind eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect locali [expr {$x1 + 0.05}] [expr {$y - 0.17}] [expr {$x2 - 0.05}] [expr {$y + 0.17}]
    rect $cont [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
}

# ROWS
set vdd_y 3.4
set pmos_y 0.0
set nmos_y -4.0
set vss_y -5.8
set pitch 2.4
set strip 0.645

# PMOS ROW
# The diode xmpd is one W 4 L 1 finger and xmpn one W 2 L 1 finger, the same devices as
# the preamplifier's tail unit and half unit. Split into W 2 fingers, the diode falls in
# another model bin, and a W 4 unit on pbias ran 12 % low at tt. Each dummy has the size
# of the device beyond its neighbour, so both D and O see equal widths on either side.
# Drains face each other, sources face the dummies.
device xmpdum1 pfet_01v8 -3.6 $pmos_y 2 1 topc 1 botc 0
device xmpd pfet_01v8 -1.2 $pmos_y 4 1 topc 1 botc 0
device xmpn pfet_01v8 1.2 $pmos_y 2 1 topc 1 botc 0
device xmpdum2 pfet_01v8 3.6 $pmos_y 4 1 topc 1 botc 0
set pad_2 [expr {$pmos_y + 1.32}]
set pad_4 [expr {$pmos_y + 2.32}]
set vdd_track [expr {$pmos_y + 0.2}]
set nbias_via [expr {$pmos_y - 0.55}]

# vdd track inside the row: both sources and both dummies
foreach x {-4.245 -2.955 -1.845 1.845 2.955 4.245} {
    via1 $x $vdd_track
}
hwire metal2 $vdd_track -4.9 4.9 0.4
foreach x {-4.9 4.9} {
    via1 $x $vdd_track
    vwire metal1 $x $vdd_track $vdd_y
}

# pbias: diode drain into its own gate, the output's gate up to the same bar
rect metal1 -1.68 [expr {$pad_4 - 0.115}] 1.68 [expr {$pad_4 + 0.115}]
rect metal1 -0.67 [expr {$pmos_y + 1.9}] -0.44 $pad_4
vwire metal1 1.2 $pad_2 $pad_4 0.46
via1 0 $pad_4
hwire metal2 $pad_4 -5.3 0

# dummy gates up to the vdd rail
vwire metal1 -3.6 $pad_2 $vdd_y 0.46
vwire metal1 3.6 $pad_4 $vdd_y 0.46

# nbias from the output drain down to the NMOS diode, with a branch out to the port
via1 0.555 $nbias_via
set nbias_port_y -2.3
vwire metal2 0.555 $nbias_via $nmos_y 0.32
hwire metal2 $nbias_port_y -5.3 0.555

# NMOS ROW
# xmnd is W 1 L 1 like the pump's nbias units, between two dummies of its size. The gate
# contacts face the VSS rail, and the drain lies under the output's drain.
set nmos_pad [expr {$nmos_y - 0.775}]
device xmndum1 nfet_01v8 -1.2 $nmos_y 1 1 topc 0 botc 1
device xmnd nfet_01v8 1.2 $nmos_y 1 1 topc 0 botc 1
device xmndum2 nfet_01v8 3.6 $nmos_y 1 1 topc 0 botc 1

# diode: drain strip into its own gate contact
via1 0.555 $nmos_y
rect metal1 0.44 [expr {$nmos_pad - 0.115}] 0.9 [expr {$nmos_y - 0.4}]

# source and dummies to VSS over the top of the row
set vss_bar [expr {$nmos_y + 1.0}]
foreach x {-1.845 -0.555 1.845 2.955 4.245} {
    vwire metal1 $x [expr {$nmos_y + 0.3}] $vss_bar 0.23
}
hwire metal1 $vss_bar -2.6 -0.555
hwire metal1 $vss_bar 1.845 5.0
foreach x {-2.6 5.0} {
    vwire metal1 $x $vss_bar $vss_y
}
foreach x {-1.2 3.6} {
    vwire metal1 $x $nmos_pad $vss_y 0.46
}

# POWER-DOWN
# The IREF switch, the pbias pull-up and the enable inverter stand in two short rows left
# of the mirror, under xc_wake, whose VSS plate screens them from the top plate. The
# inverter is one column, and the pull-up stands over the switch in another, with their
# gates joined on enable.
set inverter_x -15.5
set switch_x -11.5
set pfet_edge -1.0
set nfet_edge -3.6
set enable_y -2.3
set port_y 4.4
set pfet_pad [expr {$pfet_edge - 0.32}]
set nfet_pad [expr {$nfet_edge + 0.31}]
set ep_y [expr {$pfet_edge + 0.42}]
set pu_y [expr {$pfet_edge + 0.21}]
set en_y [expr {$nfet_edge - 0.21}]
set sw_y [expr {$nfet_edge - 0.5}]
device xmep pfet_01v8 $inverter_x $ep_y 0.84 0.15 topc 0 botc 1
device xmen nfet_01v8 $inverter_x $en_y 0.42 0.15 topc 1 botc 0
device xmpu pfet_01v8 $switch_x $pu_y 0.42 0.15 topc 0 botc 1
device xmsw nfet_01v8 $switch_x $sw_y 1 0.15 topc 1 botc 0

# gate columns
foreach x [list $inverter_x $switch_x] {
    hwire metal1 $pfet_pad [expr {$x - 0.16}] [expr {$x + 0.16}]
    vwire metal1 $x $pfet_pad $nfet_pad
    hwire metal1 $nfet_pad [expr {$x - 0.16}] [expr {$x + 0.16}]
}

# power_down from its port at the top edge onto the inverter's gates
set power_down_x [expr {$inverter_x - 0.8}]
hwire metal1 $enable_y $power_down_x $inverter_x
via1 $power_down_x $enable_y
vwire metal2 $power_down_x $enable_y $port_y

# enable from the inverter's drains to the switch column's gates
set enable_x [expr {$inverter_x + 0.24}]
via1 $enable_x $ep_y
via1 $enable_x $en_y
vwire metal2 $enable_x $ep_y $en_y 0.2
hwire metal2 $enable_y $enable_x [expr {$switch_x - 0.8}]
via1 [expr {$switch_x - 0.8}] $enable_y
hwire metal1 $enable_y [expr {$switch_x - 0.8}] $switch_x

# pbias from the pull-up and the switch to the mirror's pbias bar
set pbias_x [expr {$switch_x + 0.24}]
via1 $pbias_x $pu_y
via1 $pbias_x $sw_y
vwire metal2 $pbias_x $sw_y $pad_4 0.2
hwire metal2 $pad_4 $pbias_x -5.3

# iref from the switch up to the top edge, where xc_wake's top plate comes down
set iref_x [expr {$switch_x - 0.24}]
via1 $iref_x $sw_y
vwire metal2 $iref_x $sw_y $port_y 0.2
via2 $iref_x $port_y
via3 $iref_x $port_y

# sources to the rails
vwire metal1 [expr {$inverter_x - 0.24}] $ep_y $vdd_y 0.23
vwire metal1 [expr {$switch_x - 0.24}] $pu_y $vdd_y 0.23
vwire metal1 [expr {$inverter_x - 0.24}] $en_y $vss_y 0.23

# WAKE CAPACITOR
# xc_wake fills the space between the analog part's OUT route and the mirror's pbias
# and nbias stacks. Its top plate leaves on metal4 for the iref pad, and its bottom
# plate drops onto the VSS rail beside the plate. The pad must keep 1.2 um from the
# bottom plate and 1.34 um from capm (capm.2b, capm.11), which sets the plate's height.
set cap_x -12.3
set cap_y -4.55
capacitor xc_wake $cap_x $cap_y w 10 l 14.4 wmin 10 lmin 14.4
rect metal4 [expr {$iref_x - 0.2}] [expr {$cap_y + 7.0}] [expr {$iref_x + 0.2}] $port_y
via2 -7.3 $vss_y
via1 -7.3 $vss_y

# WELL, TAPS AND RAILS
rect nwell -17.5 -2.7 5.9 4.1
tap n -5.2 5.2 $vdd_y
tap n -17.2 -9.0 $vdd_y
tap p -3.0 5.4 $vss_y
tap p -17.2 -9.0 $vss_y
hwire metal1 $vdd_y -17.5 5.5 0.6
hwire metal1 $vss_y -17.5 5.4 0.6

# PORTS
# In the order of the subcircuit, so that a LEF written from this cell lists its pins.
set ports [list \
    iref metal3 [expr {$iref_x - 0.25}] [expr {$port_y - 0.25}] [expr {$iref_x + 0.25}] [expr {$port_y + 0.25}] \
    pbias metal2 -5.46 [expr {$pad_4 - 0.16}] -5.14 [expr {$pad_4 + 0.16}] \
    nbias metal2 -5.46 [expr {$nbias_port_y - 0.16}] -5.14 [expr {$nbias_port_y + 0.16}] \
    power_down metal2 [expr {$power_down_x - 0.16}] [expr {$port_y - 0.16}] [expr {$power_down_x + 0.16}] [expr {$port_y + 0.16}] \
    vdd metal1 -0.3 [expr {$vdd_y - 0.3}] 0.3 [expr {$vdd_y + 0.3}] \
    vss metal1 -0.3 [expr {$vss_y - 0.3}] 0.3 [expr {$vss_y + 0.3}]]
set index 0
foreach {name layer x1 y1 x2 y2} $ports {
    incr index
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

select top cell
gds write zcd_bias.gds
quit -noprompt
