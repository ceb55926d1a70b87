cellname create zcd_pump
load zcd_pump
snap internal

# HELPERS
# Coordinates are in um. The holding array has its unit centres on a 5.4 x 4.4 um grid
# with the centre of unit (0, 0) at the origin.
proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.185
    square metal3 $x $y 0.25
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.25
    square metal4 $x $y 0.2
    square via3 $x $y 0.16
}

proc via4 {x y} {
    square metal4 $x $y 0.6
    square metal5 $x $y 0.8
    square via4 $x $y 0.59
}

proc mcon {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
    square mcon $x $y 0.085
}

# A supply rail on metal1 over its substrate or well tap
proc tap_rail {implant contact y x1 x2} {
    rect $implant $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect locali $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect metal1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

# Places a kit device with the origin of its own cell at x, y.
proc place {generator name x y {orient 0} args} {
    box 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def $orient child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

proc port {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# HOLDING ARRAY
# Ch is rows 0 to 7 of columns 0 to 7. Row 8 holds the packet capacitors, and a ring of
# dummies on VSS surrounds both. The ring's top row stands 6.4 um above row 8, which
# leaves room for the packet leads to drop to metal1 at 1.34 um from every MIM.
set pitch_x 5.4
set pitch_y 4.4
set packet_y [expr {8 * $pitch_y}]
set ring_top_y [expr {$packet_y + 6.4}]
set lead_y [expr {($packet_y + $ring_top_y) / 2.0}]

proc column_x {i} { return [expr {$i * $::pitch_x}] }
proc row_y {j} {
    if {$j == 9} { return $::ring_top_y }
    return [expr {$j * $::pitch_y}]
}

# Plate centres sit 0.73 um left of the generator's origin.
proc unit {name i j {side 3}} {
    place sky130_fd_pr__cap_mim_m3_1 $name [expr {[column_x $i] + 0.73}] [row_y $j] 0 \
        w $side l $side wmin $side lmin $side
}

proc dummy {i j} {
    set x [column_x $i]
    set y [row_y $j]
    unit xc_d_${i}_$j $i $j
    rect metal4 [expr {$x + 1.2}] [expr {$y - 0.3}] [expr {$x + 2.8}] [expr {$y + 0.3}]
}

set index 1
for {set j 0} {$j < 8} {incr j} {
    for {set i 0} {$i < 8} {incr i} {
        unit [format "xc_h%02d" $index] $i $j
        incr index
    }
}

unit xc_cuf 2 8 1.5
unit xc_cu 3 8
unit xc_cl 4 8
unit xc_clf 5 8 1.5
foreach i {0 1 6 7} { dummy $i 8 }
for {set i -1} {$i <= 8} {incr i} {
    dummy $i -1
    dummy $i 9
}
for {set j 0} {$j <= 8} {incr j} {
    dummy -1 $j
    dummy 8 $j
}

# Bottom plates: one met3 sheet under rows -1 to 8, one under the ring's top row
set sheet_left -8.5
set sheet_right [expr {[column_x 8] + 3.16}]
rect metal3 $sheet_left -8.0 $sheet_right [expr {$packet_y + 1.7}]
rect metal3 $sheet_left [expr {$ring_top_y - 1.7}] [expr {$sheet_right + 1.0}] [expr {$ring_top_y + 1.7}]

# VH
# Straps join each column of Ch, and a bus under row 0 joins the columns. Metal5 takes vh
# from column 0 over the ring's top row to the dump switches.
for {set i 0} {$i < 8} {incr i} {
    vwire metal4 [column_x $i] -2.45 [row_y 7] 0.52
}
hwire metal4 -2.2 [expr {[column_x 0] - 0.26}] [expr {[column_x 7] + 0.26}] 0.5
set vh_via_y [expr {[row_y 6] + $pitch_y / 2.0}]
via4 0 $vh_via_y
rect metal4 -0.6 [expr {$vh_via_y - 1.0}] 0.6 [expr {$vh_via_y + 1.0}]
rect metal5 -0.8 [expr {$vh_via_y - 0.8}] 0.8 [expr {$ring_top_y + 0.8}]
rect metal5 -0.8 [expr {$ring_top_y - 0.8}] [expr {[column_x 5] + 2.6}] [expr {$ring_top_y + 0.8}]
port vh metal5 0 [expr {$ring_top_y - 4.0}]

# PACKET SWITCHES
# Each packet capacitor drops to metal1 in the gap above row 8, and the lead runs under
# the ring's VSS plates to its charge and dump switches just outside the ring.
set switch_y [expr {$ring_top_y + 3.5}]
set diffusion_y [expr {$switch_y - 0.155}]
set gate_y [expr {$switch_y + 0.33}]
set switch_stubs {}
foreach {i cap charge dump rail gate} {
    2 cuf xn_chuf xn_dmuf vu gfu
    3 cu xn_chu xn_dmu vu gdu
    4 cl xn_chl xn_dml vl gdl
    5 clf xn_chlf xn_dmlf vl gfl
} {
    set x [column_x $i]
    rect metal4 [expr {$x - 0.2}] $packet_y [expr {$x + 0.2}] [expr {$lead_y + 0.2}]
    via3 $x $lead_y
    via2 $x $lead_y
    via1 $x $lead_y
    vwire metal1 $x $lead_y $diffusion_y 0.14

    place sky130_fd_pr__nfet_01v8 $charge [expr {$x - 0.8}] $switch_y 0 w 0.42 l 0.15 guard 0 topc 1 botc 0
    place sky130_fd_pr__nfet_01v8 $dump [expr {$x + 0.8}] $switch_y 0 w 0.42 l 0.15 guard 0 topc 1 botc 0
    rect metal1 [expr {$x - 0.695}] [expr {$switch_y - 0.365}] [expr {$x + 0.695}] [expr {$switch_y + 0.055}]

    # charge side to its rail, gates up to their tracks
    rect metal1 [expr {$x - 1.66}] [expr {$diffusion_y - 0.13}] [expr {$x - 0.905}] [expr {$diffusion_y + 0.13}]
    lappend switch_stubs [list $rail [expr {$x - 1.5}] $diffusion_y]
    lappend switch_stubs [list gchg [expr {$x - 0.8}] $gate_y]
    lappend switch_stubs [list $gate [expr {$x + 0.8}] $gate_y]

    # dump side up to vh on metal5
    rect metal1 [expr {$x + 0.905}] [expr {$diffusion_y - 0.13}] [expr {$x + 1.96}] [expr {$diffusion_y + 0.13}]
    set stack_x [expr {$x + 1.8}]
    via1 $stack_x $diffusion_y
    via2 $stack_x $diffusion_y
    via3 $stack_x $diffusion_y
    via4 $stack_x $diffusion_y
    rect metal5 [expr {$x + 1.0}] [expr {$ring_top_y - 0.8}] [expr {$x + 2.6}] [expr {$diffusion_y + 0.8}]
}

# SWITCH TAPS
# The logic row's VSS rail sits more than 15 um above the switches (LU.2), so substrate
# taps between the switch columns drop straight onto the ring's top sheet.
foreach i {1 2 3 4 5} {
    set x [expr {[column_x $i] + 2.85}]
    set y [expr {$ring_top_y + 1.55}]
    square psd $x $y 0.3
    square locali $x $y 0.2
    square psc $x $y 0.085
    mcon $x $y
    via1 $x $y
    via2 $x $y
}

# LOGIC ROW
# One row of slots, pfets above and nfets below, each slot holding one device. Every
# pin that is not a supply drops on metal2 to a met3 track of its net below the row.
set track_base [expr {$switch_y + 1.3}]
set track_pitch 0.8

# name type w l drain gate source. A gap entry widens the row by w, so that the slots
# to its right, and the steering pads over them, keep their places.
set devices {
    xp_nfu1 p 0.84 0.15 nfu upfi vdd
    xn_nfu1 n 1.68 0.15 nfu upfi fu1
    xn_gfu n 0.84 0.15 gfu nfu vss
    xp_gfu p 1.68 0.15 gfu nfu vdd

    xn_gdl n 0.84 0.15 gdl ndl vss
    xp_gdl p 1.68 0.15 gdl ndl vdd
    xp_ndl1 p 0.84 0.15 ndl dni vdd
    xn_ndl1 n 1.68 0.15 ndl dni nl1

    xn_gfl n 0.84 0.15 gfl nfl vss
    xp_gfl p 1.68 0.15 gfl nfl vdd
    xp_nfl1 p 0.84 0.15 nfl dnfi vdd
    xn_nfl1 n 1.68 0.15 nfl dnfi fl1

    xn_gdu n 0.84 0.15 gdu ndu vss
    xp_gdu p 1.68 0.15 gdu ndu vdd
    xp_ndu1 p 0.84 0.15 ndu upi vdd
    xn_ndu1 n 1.68 0.15 ndu upi nu1

    xn_clkb n 0.84 0.15 clkb clk nclk
    xp_clkb p 0.84 0.15 clkb clk vdd
    xn_clken n 0.84 0.15 nclk pump_en vss
    xn_clki n 0.42 0.15 clki clkb vss
    xp_clki p 0.84 0.15 clki clkb vdd

    xn_m1 n 2 1 m1 nbias vss
    xp_s1 p 0.42 0.15 s1 clki vdd
    xn_s1 n 0.42 0.15 s1 clki m1
    xn_t1 n 0.42 0.15 t1 s1 vss
    xp_t1 p 1.68 0.15 t1 s1 vdd

    xp_gch1 p 1.68 0.15 gchg t1 vdd
    xn_gch1 n 1.68 0.15 gchg t1 ngch
    xn_gch2 n 1.68 0.15 ngch t4b vss
    xp_gch2 p 1.68 0.15 gchg t4b vdd

    xn_m2a n 2 1 m2 nbias vss
    xn_m2b n 2 1 m2 nbias vss
    xp_s2 p 0.42 0.15 s2 t1 vdd
    xn_s2 n 0.42 0.15 s2 t1 m2
    xn_t2 n 0.42 0.15 t2 s2 vss
    xp_t2 p 1.68 0.15 t2 s2 vdd

    xp_nfu2 p 0.84 0.15 nfu t2 vdd
    xn_nfu2 n 1.68 0.15 fu1 t2 fu2
    xp_ndu2 p 0.84 0.15 ndu t2 vdd
    xn_ndu2 n 1.68 0.15 nu1 t2 nu2
    xp_ndl2 p 0.84 0.15 ndl t2 vdd
    xn_ndl2 n 1.68 0.15 nl1 t2 nl2
    xp_nfl2 p 0.84 0.15 nfl t2 vdd
    xn_nfl2 n 1.68 0.15 fl1 t2 fl2

    xn_m3a n 2 1 m3 nbias vss
    xn_m3b n 2 1 m3 nbias vss
    xp_s3 p 0.42 0.15 s3 t2 vdd
    xn_s3 n 0.42 0.15 s3 t2 m3
    xn_t3 n 0.42 0.15 t3 s3 vss
    xp_t3 p 1.68 0.15 t3 s3 vdd

    xn_t3b n 0.84 0.15 t3b t3 vss
    xp_t3b p 1.68 0.15 t3b t3 vdd

    xp_nfu3 p 1.68 0.15 nfu t3b vdd
    xn_nfu3 n 1.68 0.15 fu2 t3b vss
    xp_ndu3 p 1.68 0.15 ndu t3b vdd
    xn_ndu3 n 1.68 0.15 nu2 t3b vss
    xp_ndl3 p 1.68 0.15 ndl t3b vdd
    xn_ndl3 n 1.68 0.15 nl2 t3b vss
    xp_nfl3 p 1.68 0.15 nfl t3b vdd
    xn_nfl3 n 1.68 0.15 fl2 t3b vss

    xn_m4 n 2 1 m4 nbias vss
    xn_hmb n 0.42 0.15 hold_midb hold_mid vss
    xp_hmb p 0.84 0.15 hold_midb hold_mid vdd
    gap - 0.1 - - - -
    xp_s4 p 0.42 0.15 s4 t3 vdd
    xn_s4 n 0.42 0.15 s4 t3 m4
    xn_t4 n 0.42 0.15 t4 s4 vss
    xp_t4 p 0.84 0.15 t4 s4 vdd

    xn_t4b n 0.84 0.15 t4b t4 vss
    xp_t4b p 1.68 0.15 t4b t4 vdd

    xn_upfb n 0.42 0.15 upfb upf vss
    xp_upfb p 0.84 0.15 upfb upf vdd
    xn_upfi n 0.42 0.15 upfi upfb vss
    xp_upfi p 0.84 0.15 upfi upfb vdd
    xn_upb n 0.42 0.15 upb up vss
    xp_upb p 0.84 0.15 upb up vdd
    xn_upi n 0.42 0.15 upi upb vss
    xp_upi p 0.84 0.15 upi upb vdd

    xn_dnb n 0.42 0.15 dnb dn vss
    xp_dnb p 0.84 0.15 dnb dn vdd
    xn_dni n 0.42 0.15 dni dnb vss
    xp_dni p 0.84 0.15 dni dnb vdd
    xn_dnfb n 0.42 0.15 dnfb dnf vss
    xp_dnfb p 0.84 0.15 dnfb dnf vdd
    xn_dnfi n 0.42 0.15 dnfi dnfb vss
    xp_dnfi p 0.84 0.15 dnfi dnfb vdd
}

# Pad geometry of the generated devices, relative to their origin:
# source and drain pad x, pad centre y, gate pin y
# The gate pin of the 1.68 um pfet sits on its contact rather than 0.1 um above it,
# to keep its via pad 0.14 um clear of the VDD rail.
proc pads {type w l} {
    switch "$type $w $l" {
        "n 0.42 0.15" { return {0.22 -0.155 0.43} }
        "n 0.84 0.15" { return {0.22 -0.155 0.64} }
        "n 1.68 0.15" { return {0.22 -0.155 1.06} }
        "n 1 1" { return {0.645 -0.155 0.72} }
        "n 2 1" { return {0.645 -0.155 1.22} }
        "p 0.42 0.15" { return {0.22 -0.18 0.45} }
        "p 0.84 0.15" { return {0.22 -0.18 0.66} }
        "p 1.68 0.15" { return {0.22 -0.18 0.98} }
    }
    error "no pad geometry for $type $w $l"
}

# Places a logic device with its source and drain pads out to their pin columns, over the
# pad's full height to leave no notch beside a supply drop. Returns the pads' and the
# gate pin's y.
proc logic_device {name type w l x y reach} {
    lassign [pads $type $w $l] pad_x pad_y pad_gate
    place sky130_fd_pr__${type}fet_01v8 $name $x $y 0 w $w l $l guard 0 topc 1 botc 0
    set sd_y [expr {$y + $pad_y}]
    set half_w [expr {max(0.13, $w / 2.0)}]
    rect metal1 [expr {$x - $reach - 0.16}] [expr {$sd_y - $half_w}] [expr {$x - $pad_x + 0.115}] [expr {$sd_y + $half_w}]
    rect metal1 [expr {$x + $pad_x - 0.115}] [expr {$sd_y - $half_w}] [expr {$x + $reach + 0.16}] [expr {$sd_y + $half_w}]
    return [list $sd_y [expr {$y + $pad_gate}]]
}

# Slots first, so that the track count sets the row height
set x -3.4
set slots {}
foreach {name type w l drain gate source} $devices {
    if {$name eq "gap"} {
        set x [expr {$x + $w}]
        continue
    }
    lassign [pads $type $w $l] pad_x pad_y pad_gate
    set reach [expr {$pad_x + 0.25}]
    set half [expr {$reach + 0.33}]
    set x [expr {$x + $half}]
    lappend slots [list $name $type $w $l $drain $gate $source $x $reach]
    set x [expr {$x + $half}]
}
set row_end $x

# PRESET STUBS
# The preset gate, its switches and their resistors sit below the timing bus, right of
# the ring (drawn further down). VU, VL, PRESET and t2 rise to their tracks on metal1 as
# the packet switches' pins do: VU left of the preset gate's rails, the others right of
# them, t2 under the gate pin of xn_nfu2 on its own track.
set preset_vu_x 45.8
set preset_pin_x 58.4
set preset_vl_x 59.9
set preset_t2_x [lindex [lsearch -inline -index 0 $slots xn_nfu2] 7]
set preset_lead_y 26.3
set preset_track_y(preset) 32.0
set preset_track_y(t2) 31.2
lappend switch_stubs [list vu $preset_vu_x $preset_lead_y]
lappend switch_stubs [list vl $preset_vl_x $preset_lead_y]
lappend switch_stubs [list preset $preset_pin_x $preset_track_y(preset)]
lappend switch_stubs [list t2 $preset_t2_x $preset_track_y(t2)]

# Pins that reach the tracks: net, x, and whether they come from above (logic) or below
set pins {}
set local_nets {s1 s2 s3 s4}
foreach slot $slots {
    lassign $slot name type w l drain gate source x reach
    if {$source ni {vdd vss}} { lappend pins [list $source [expr {$x - $reach}]] }
    if {$gate ni $local_nets} { lappend pins [list $gate $x] }
    if {$drain ni $local_nets} { lappend pins [list $drain [expr {$x + $reach}]] }
}
foreach stub $switch_stubs {
    lappend pins [list [lindex $stub 0] [lindex $stub 1]]
}

# The nbias bypass sits below the tracks under the tap complements: name net side slot
set timing_caps {
    xc_nbias nbias 6 xn_t3b
}
set placed_caps {}
foreach {name net side owner} $timing_caps {
    set slot [lsearch -inline -index 0 $slots $owner]
    set origin_x [expr {[lindex $slot 7] + 0.73}]
    lappend placed_caps [list $name $net $side $origin_x]
    lappend pins [list $net [expr {$origin_x - 0.73}]]
}
set cap_x [expr {$origin_x + 6.0}]
foreach cap $placed_caps { set cap_x [expr {max($cap_x, [lindex $cap 3] + 6.0)}] }

# Divider rails come up the left side
set rail_x(vu) -9.5
set rail_x(vl) -10.3
lappend pins [list vu $rail_x(vu)]
lappend pins [list vl $rail_x(vl)]
lappend pins [list pbias -6.5]
lappend pins [list pbias -5.5]

# PRESET, PUMP_EN and HOLD_MID run to the right edge, where the analog part takes them to
# the sequencer. Each edge stub spans 0.6 um, enough metal3 on its own.
set edge_x 137.6
foreach net {preset pump_en hold_mid} {
    lappend pins [list $net [expr {$edge_x - 0.6}]]
    lappend pins [list $net $edge_x]
}

# TRACKS
# The switch nets take the lowest tracks, so that no other logic stub runs past the
# switches' metal2 pads. Their drivers sit right of the switches, except the gfu pair,
# whose track is the highest of the gate tracks. The other nets are packed left-edge,
# each on the lowest track that is free over its span.
set spans [dict create]
foreach pin $pins {
    lassign $pin net x
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
}
set fixed {gdl gfl gchg gdu gfu vu vl}
set track_ends [lrepeat [llength $fixed] 1e9]
foreach net $fixed {
    set track($net) [lsearch $fixed $net]
}
# PRESET and PUMP_EN share the gdu and gfu tracks, right of those nets' ends, and HOLD_MID
# and hold_midb the gchg and gdl tracks
set shared {preset 3 pump_en 4 hold_mid 2 hold_midb 0}
dict for {net k} $shared {
    set track($net) $k
    lassign [dict get $spans $net] low high
    lassign [dict get $spans [lindex $fixed $k]] other_low other_high
    if {$low - $other_high < 1.4} { error "$net starts at $low, too near the end of [lindex $fixed $k]" }
}
set order [lsort -real -index 1 [lmap net [dict keys $spans] { list $net [lindex [dict get $spans $net] 0] }]]
foreach item $order {
    set net [lindex $item 0]
    if {$net in $fixed || [dict exists $shared $net]} { continue }
    lassign [dict get $spans $net] low high
    set k [llength $fixed]
    while {$k < [llength $track_ends] && [lindex $track_ends $k] > $low - 1.4} { incr k }
    if {$k == [llength $track_ends]} { lappend track_ends $high } else { lset track_ends $k $high }
    set track($net) $k
}
foreach net [dict keys $spans] {
    lassign [dict get $spans $net] low high
    set track_y($net) [expr {$track_base + $track($net) * $track_pitch}]
    hwire metal3 $track_y($net) [expr {$low - 0.25}] [expr {$high + 0.25}] 0.4
}
set track_top [expr {$track_base + ([llength $track_ends] - 1) * $track_pitch}]

# A logic stub that runs past a switch pin's metal2 pad on its way to a lower track
# would short the two nets, so the row's offset must keep them apart.
foreach stub $switch_stubs {
    lassign $stub switch_net switch_x
    foreach pin $pins {
        lassign $pin net x
        if {$net ne $switch_net && abs($x - $switch_x) < 0.45 && $track($net) < $track($switch_net)} {
            error "logic pin of $net at $x crosses the pad of $switch_net at $switch_x"
        }
    }
}

# SUPPLY RAILS AND ROWS
set vss_rail_y [expr {$track_top + 1.0}]
set nrow_y [expr {$track_top + 2.9}]
set prow_y [expr {$nrow_y + 2.6}]
set vdd_rail_y [expr {$prow_y + 1.6}]
set local_y [expr {$nrow_y + 1.4}]
set row_start -4.6

tap_rail psd psc $vss_rail_y $row_start $row_end

# The well reaches below the 1.68 um pfets' own wells, whose steps would otherwise
# leave gaps under 1.27 um (nwell.2a).
rect nwell [expr {$row_start - 0.4}] [expr {$prow_y - 1.35}] [expr {$row_end + 0.4}] [expr {$vdd_rail_y + 0.7}]
tap_rail nsd nsc $vdd_rail_y $row_start $row_end
port vdd metal1 [expr {$row_start + 0.5}] $vdd_rail_y
port vss metal1 [expr {$row_start + 0.5}] $vss_rail_y

foreach slot $slots {
    lassign $slot name type w l drain gate source x reach
    if {$type eq "n"} { set y $nrow_y } else { set y $prow_y }
    lassign [logic_device $name $type $w $l $x $y $reach] sd_y g_y

    foreach {net pin_x pin_y} [list $source [expr {$x - $reach}] $sd_y $gate $x $g_y $drain [expr {$x + $reach}] $sd_y] {
        if {$net in $local_nets} {
            via1 $pin_x $pin_y
            vwire metal2 $pin_x $local_y $pin_y 0.14
            lappend local_pins($net) $pin_x
        } elseif {$net eq "vss"} {
            vwire metal1 $pin_x $vss_rail_y $pin_y 0.14
        } elseif {$net eq "vdd"} {
            vwire metal1 $pin_x $pin_y $vdd_rail_y 0.14
        } else {
            via1 $pin_x $pin_y
            vwire metal2 $pin_x $track_y($net) $pin_y 0.14
            via2 $pin_x $track_y($net)
        }
    }
}

# DELAY STAGES
# Each timing node runs on metal2 between the rows, from the reset pfet to the next
# inverter, and its MIM sits over the pfet row right above that wire. The bottom plates
# reach up to a VSS bus above the row. A strap up to a MIM beyond the rail, or a node
# routed through the tracks, added 3 to 10 fF to these nodes, and at 10 uA a stage
# loses about 0.08 ns for every fF (half that in the 20 uA stages).
set cap_row_y [expr {$vdd_rail_y + 1.3}]
rect metal3 [expr {$row_start - 0.5}] [expr {$cap_row_y - 0.2}] [expr {$row_end + 1.5}] [expr {$cap_row_y + 0.2}]
set vss_right [expr {$row_end + 1.0}]
via2 $vss_right $cap_row_y
vwire metal2 $vss_right $vss_rail_y $cap_row_y 0.3
via1 $vss_right $vss_rail_y
rect metal1 [expr {$row_end - 0.1}] [expr {$vss_rail_y - 0.25}] [expr {$vss_right + 0.16}] [expr {$vss_rail_y + 0.25}]
foreach {net side owner} {s4 1.45 xn_s4 s3 1.8 xn_s3 s2 2.2 xn_s2 s1 2.2 xn_s1} {
    set xs $local_pins($net)
    hwire metal2 $local_y [expr {[tcl::mathfunc::min {*}$xs] - 0.07}] [expr {[tcl::mathfunc::max {*}$xs] + 0.07}] 0.14
    set plate_x [lindex [lsearch -inline -index 0 $slots $owner] 7]
    via2 $plate_x $local_y
    via3 $plate_x $local_y

    # The kit's deck keeps the bottom plate, taken as capm grown by 0.14 um, 1.2 um from
    # other metal3 (capm.2b_a), which sets the gap to the via's pad.
    set origin_y [expr {$local_y + 0.25 + 1.35 + $side / 2.0}]
    place sky130_fd_pr__cap_mim_m3_1 xc_$net [expr {$plate_x + 0.73}] $origin_y 0 \
        w $side l $side wmin $side lmin $side
    rect metal4 [expr {$plate_x - 0.2}] $local_y [expr {$plate_x + 0.2}] [expr {$origin_y - $side / 2.0 + 0.3}]
    set plate_reach [expr {$side / 2.0 + 0.93}]
    rect metal3 [expr {$plate_x + 0.73 - $plate_reach}] $origin_y [expr {$plate_x + 0.73 + $plate_reach}] $cap_row_y
}

# Switch pins rise on metal1
foreach stub $switch_stubs {
    lassign $stub net x y
    vwire metal1 $x $y $track_y($net) 0.14
    via1 $x $track_y($net)
    via2 $x $track_y($net)
}

# VSS from the ring's top sheet to the rail, left of the row
set vss_x -8.0
via2 $vss_x $ring_top_y
vwire metal2 $vss_x $ring_top_y $vss_rail_y 0.3
via1 $vss_x $vss_rail_y
rect metal1 [expr {$vss_x - 0.16}] [expr {$vss_rail_y - 0.25}] $row_start [expr {$vss_rail_y + 0.25}]

# TIMING AND BIAS CAPACITORS
# Bottom plates sit on a met3 bus from the ring's top sheet, top plates rise on metal4
# to their tracks.
set bus_y [expr {$ring_top_y - 1.2}]
rect metal3 $sheet_right [expr {$bus_y - 0.5}] $cap_x [expr {$bus_y + 0.5}]
foreach cap $placed_caps {
    lassign $cap name net side origin_x
    if {$side > 3} {
        set origin_y [expr {$bus_y + 0.3 - $side / 2.0 - 0.2}]
    } else {
        set origin_y [expr {$bus_y - 0.3 + $side / 2.0 + 0.2}]
    }
    place sky130_fd_pr__cap_mim_m3_1 $name $origin_x $origin_y 0 w $side l $side wmin $side lmin $side
    set plate_x [expr {$origin_x - 0.73}]
    rect metal4 [expr {$plate_x - 0.2}] $origin_y [expr {$plate_x + 0.2}] [expr {$track_y($net) + 0.2}]
    via3 $plate_x $track_y($net)
}

# PRESET GATE AND SWITCHES
# Below the timing bus, right of the ring. The six devices of the preset gate stand in a
# short row turned over, VSS on top under the bus and VDD below, with their own tracks
# under VDD. Under those the two switches share their vh drain between their resistors,
# a substrate tap beside them. VDD comes down from the logic row's rail on metal4, VSS
# goes up to the bus and down to the tap on metal2, and vh rises to metal5.
set pg_start 46.4
set pg_end 57.2
set pg_vss_y 39.5
set pg_nrow_y 37.6
set pg_prow_y 35.0
set pg_vdd_y 33.0
set pg_track_y [dict create preset $preset_track_y(preset) t2 $preset_track_y(t2) npr 30.4 npr1 29.6 gpr 28.8]
set pg_devices {
    xp_npr1 p 0.84 0.15 npr preset vdd
    xn_npr1 n 0.84 0.15 npr preset npr1
    xn_npr2 n 0.84 0.15 npr1 t2 vss
    xp_npr2 p 0.84 0.15 npr t2 vdd
    xn_gpr n 0.84 0.15 gpr npr vss
    xp_gpr p 1.68 0.15 gpr npr vdd
}

tap_rail psd psc $pg_vss_y $pg_start $pg_end
rect nwell [expr {$pg_start - 0.4}] [expr {$pg_vdd_y - 0.7}] [expr {$pg_end + 0.4}] [expr {$pg_prow_y + 1.2}]
tap_rail nsd nsc $pg_vdd_y $pg_start $pg_end

set x 47.0
foreach {name type w l drain gate source} $pg_devices {
    set x [expr {$x + 0.8}]
    set reach [expr {[lindex [pads $type $w $l] 0] + 0.25}]
    if {$type eq "n"} { set y $pg_nrow_y } else { set y $pg_prow_y }
    lassign [logic_device $name $type $w $l $x $y $reach] sd_y g_y
    foreach {net pin_x pin_y} [list $source [expr {$x - $reach}] $sd_y $gate $x $g_y $drain [expr {$x + $reach}] $sd_y] {
        if {$net eq "vss"} {
            vwire metal1 $pin_x $pin_y $pg_vss_y 0.14
        } elseif {$net eq "vdd"} {
            vwire metal1 $pin_x $pg_vdd_y $pin_y 0.14
        } else {
            set ty [dict get $pg_track_y $net]
            via1 $pin_x $pin_y
            vwire metal2 $pin_x $ty $pin_y 0.14
            via2 $pin_x $ty
            lappend pg_pins($net) $pin_x
        }
    }
    set x [expr {$x + 0.8}]
}

# Own tracks. PRESET and t2 leave on the right for the logic row's tracks, gpr drops on
# metal1 to the switches' gates.
set gate_x 51.6
lappend pg_pins(preset) $preset_pin_x
lappend pg_pins(t2) $preset_t2_x
lappend pg_pins(gpr) $gate_x
dict for {net y} $pg_track_y {
    set xs $pg_pins($net)
    hwire metal3 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] 0.4
}
foreach net {preset t2} x [list $preset_pin_x $preset_t2_x] {
    via2 $x [dict get $pg_track_y $net]
    via1 $x [dict get $pg_track_y $net]
}

# VSS up to the timing bus at both ends of the row
foreach x {47.9 57.0} {
    via1 $x $pg_vss_y
    via2 $x $pg_vss_y
    rect metal3 [expr {$x - 0.25}] [expr {$pg_vss_y - 0.25}] [expr {$x + 0.25}] $bus_y
}

# VDD from the logic row's rail
set pg_vdd_x 47.4
foreach y [list $pg_vdd_y $vdd_rail_y] {
    via1 $pg_vdd_x $y
    via2 $pg_vdd_x $y
    via3 $pg_vdd_x $y
}
vwire metal4 $pg_vdd_x $pg_vdd_y $vdd_rail_y 0.4

# Switches and resistors. Each switch's outer diffusion takes its resistor's lower head,
# each resistor's upper head its rail's lead. The vh plate joins the inner diffusions.
set sw_y 23.8
place sky130_fd_pr__res_high_po_1p41 xr_pru 48.0 $sw_y 0 w 1.41 l 2 guard 0
place sky130_fd_pr__nfet_01v8 xn_pru 51.0 $sw_y 0 w 3.9 l 0.15 guard 0 topc 1 botc 0
place sky130_fd_pr__nfet_01v8 xn_prl 52.2 $sw_y 0 w 3 l 0.15 guard 0 topc 1 botc 0
place sky130_fd_pr__res_high_po_1p41 xr_prl 55.2 $sw_y 0 w 1.41 l 2 guard 0
hwire metal1 [expr {$sw_y - 1.6}] 48.5 50.8 0.3
hwire metal1 [expr {$sw_y - 1.3}] 52.4 54.7 0.3
hwire metal1 $preset_lead_y [expr {$preset_vu_x - 0.07}] 47.5 0.3
hwire metal1 $preset_lead_y 55.5 [expr {$preset_vl_x + 0.07}] 0.3

# vh plate and stack, and metal5 up to the array's strap over the ring's top row
rect metal1 51.1 [expr {$sw_y - 1.5}] 52.1 [expr {$sw_y + 1.1}]
set pg_vh_y [expr {$sw_y - 0.2}]
via1 $gate_x $pg_vh_y
via2 $gate_x $pg_vh_y
via3 $gate_x $pg_vh_y
via4 $gate_x $pg_vh_y
rect metal5 [expr {$gate_x - 0.8}] [expr {$pg_vh_y - 0.8}] [expr {$gate_x + 0.8}] [expr {$ring_top_y + 0.8}]
rect metal5 -0.8 [expr {$ring_top_y - 0.8}] [expr {$gate_x + 0.8}] [expr {$ring_top_y + 0.8}]

# Gate bar over both gate contacts, and gpr up to its track
rect metal1 50.855 [expr {$sw_y + 1.955}] 52.345 [expr {$sw_y + 2.185}]
rect metal1 52.055 [expr {$sw_y + 1.505}] 52.345 [expr {$sw_y + 2.185}]
vwire metal1 $gate_x [expr {$sw_y + 2.07}] [dict get $pg_track_y gpr] 0.14
via1 $gate_x [dict get $pg_track_y gpr]
via2 $gate_x [dict get $pg_track_y gpr]

# Substrate tap beside the switches, on VSS from the row's rail
set tap_y 20.5
square psd 57.0 $tap_y 0.3
square locali 57.0 $tap_y 0.2
square psc 57.0 $tap_y 0.085
mcon 57.0 $tap_y
via1 57.0 $tap_y
vwire metal2 57.0 $tap_y $pg_vss_y 0.3

# VMID DIVIDER
# Eight segments in one generator array, turned so that vu, vmid and vl leave on the left
set divider_x 38.0
set divider_y -11.5
place sky130_fd_pr__res_high_po_0p35 xr_div $divider_x $divider_y 270 w 0.35 l 90 nx 8
set pad_left [expr {$divider_x - 47.05}]
set pad_right [expr {$divider_x + 47.05}]
proc segment_y {k} { return [expr {$::divider_y - 2.905 + 0.83 * $k}] }

# Left end: vu | vmu2 | vmid | vml2 | vl. Right end: vmu1 | vmu3 | vml1 | vml3.
foreach {k1 k2} {1 2 3 4 5 6} {
    rect metal1 [expr {$pad_left + 0.3}] [expr {[segment_y $k1] - 0.125}] [expr {$pad_left + 1.3}] [expr {[segment_y $k2] + 0.125}]
}
foreach {k1 k2} {0 1 2 3 4 5 6 7} {
    rect metal1 [expr {$pad_right - 1.3}] [expr {[segment_y $k1] - 0.125}] [expr {$pad_right - 0.3}] [expr {[segment_y $k2] + 0.125}]
}
foreach {net k} {vu 0 vl 7} {
    set y [segment_y $k]
    rect metal1 [expr {$rail_x($net) - 0.16}] [expr {$y - 0.125}] [expr {$pad_left + 1.0}] [expr {$y + 0.125}]
    via1 $rail_x($net) $y
    vwire metal2 $rail_x($net) $y $track_y($net) 0.3
    via2 $rail_x($net) $track_y($net)
    port $net metal2 $rail_x($net) [expr {$y + 2.0}]
}

# Guard ring to the bottom sheet
foreach x {0 15 30} {
    set y [expr {$divider_y + 3.645}]
    mcon $x $y
    via1 $x $y
    via2 $x $y
    vwire metal3 $x $y -7.8 0.5
}

# vmid bypass below and left of the divider
set mid_x -17.0
set mid_y -11.5
place sky130_fd_pr__cap_mim_m3_1 xc_mid $mid_x $mid_y 0 w 10 l 10
rect metal3 -11.2 -8.0 $sheet_left -6.5
set mid_plate_x [expr {$mid_x - 0.73}]
set mid_stack_y -4.6
rect metal4 [expr {$mid_plate_x - 0.2}] $mid_y [expr {$mid_plate_x + 0.2}] [expr {$mid_stack_y + 0.2}]
via3 $mid_plate_x $mid_stack_y
via2 $mid_plate_x $mid_stack_y
via1 $mid_plate_x $mid_stack_y
set vmid_y [segment_y 3.5]
hwire metal1 $mid_stack_y $mid_plate_x -12.0 0.3
vwire metal1 -12.0 $vmid_y $mid_stack_y 0.3
port vmid metal1 -12.0 [expr {$vmid_y + 2.0}]

# VMID HOLD
# The switch cuts the tap's lead, vmid on its left and vdiv on its right. Its gate line
# runs below the divider on metal1 and rises on metal2, clear of the divider's right end,
# to the hold_midb track under the inverter.
set hold_x -11.0
set g_y [lindex [logic_device xn_hold n 0.42 0.15 $hold_x [expr {$vmid_y + 0.155}] 0.47] 1]
hwire metal1 $vmid_y -12.0 [expr {$hold_x - 0.5}] 0.3
hwire metal1 $vmid_y [expr {$hold_x + 0.5}] [expr {$pad_left + 1.0}] 0.3
set hold_line_y -16.2
set hold_rise_x [expr {[lindex [lsearch -inline -index 0 $slots xn_hmb] 7] + 0.47}]
via1 $hold_x $g_y
vwire metal2 $hold_x $hold_line_y $g_y 0.2
via1 $hold_x $hold_line_y
hwire metal1 $hold_line_y [expr {$hold_x - 0.1}] [expr {$hold_rise_x + 0.1}] 0.2
via1 $hold_rise_x $hold_line_y
vwire metal2 $hold_rise_x $hold_line_y $track_y(hold_midb) 0.2

# PORTS ON TRACKS
foreach net {clk up dn upf dnf nbias pbias} {
    lassign [dict get $spans $net] low high
    port $net metal3 $low $track_y($net)
}
foreach net {preset pump_en hold_mid} {
    port $net metal3 $edge_x $track_y($net)
}

select clear
gds write zcd_pump.gds
quit -noprompt
