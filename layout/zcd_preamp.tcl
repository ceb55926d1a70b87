cellname create zcd_preamp
load zcd_preamp
snap internal

# HELPERS
# Coordinates are in um. The main pair's centre is the origin, and its lower half is
# the upper half turned by 180 degrees with the roles of the two sides exchanged.
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc turned {turn layer x1 y1 x2 y2} {
    if {$turn} {
        rect $layer [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]
    } else {
        rect $layer $x1 $y1 $x2 $y2
    }
}

# Place a generated device so that its cell origin lands on (x, y). The corner is the
# lower left of the device's own bounding box in its cell, which the generator fixes.
proc device {generator name x y corner_x corner_y args} {
    box [um [expr {$x + $corner_x}]] [um [expr {$y + $corner_y}]] \
        [um [expr {$x + $corner_x}]] [um [expr {$y + $corner_y}]]
    magic::gencell sky130::$generator $name {*}$args
    select clear
}

# Via1 on a 0.23 um strip, as tall as the m2 track it meets
proc strip_via {turn x y1 y2} {
    turned $turn via1 [expr {$x - 0.13}] [expr {$y1 + 0.04}] [expr {$x + 0.13}] [expr {$y2 - 0.04}]
}

proc track_via2 {turn x y1 y2} {
    turned $turn via2 [expr {$x - 0.2}] [expr {$y1 + 0.05}] [expr {$x + 0.2}] [expr {$y2 - 0.05}]
}

# Tap ring 0.8 um wide on the box x1 y1 x2 y2 (outer edge), contacted up to metal1
proc ring {tap contact x1 y1 x2 y2} {
    set w 0.8
    foreach layer [list $tap locali metal1] {
        rect $layer $x1 $y1 $x2 [expr {$y1 + $w}]
        rect $layer $x1 [expr {$y2 - $w}] $x2 $y2
        rect $layer $x1 $y1 [expr {$x1 + $w}] $y2
        rect $layer [expr {$x2 - $w}] $y1 $x2 $y2
    }
    set a 0.25
    set b 0.55
    foreach layer [list $contact mcon] {
        rect $layer [expr {$x1 + $a}] [expr {$y1 + $a}] [expr {$x2 - $a}] [expr {$y1 + $b}]
        rect $layer [expr {$x1 + $a}] [expr {$y2 - $b}] [expr {$x2 - $a}] [expr {$y2 - $a}]
        rect $layer [expr {$x1 + $a}] [expr {$y1 + $a}] [expr {$x1 + $b}] [expr {$y2 - $a}]
        rect $layer [expr {$x2 - $b}] [expr {$y1 + $a}] [expr {$x2 - $a}] [expr {$y2 - $a}]
    }
}

# MAIN PAIR
# Rows of A B B A over B A A B with a dummy at each end. A is the inp side (xmp1..xmp4,
# drains on outn), B the inn side (xmn1..xmn4, drains on outp). Each W 20 device is two
# W 10 gates on one shared drain, which halves the drain junction and keeps the drain
# strip away from the tail well.
set row_y 5.9
set strip 0.79
set main_x {-6.5 -3.9 -1.3 1.3 3.9 6.5}
set main_role {dummy near far far near dummy}
set upper_names {xmd1 xmp1 xmn1 xmn2 xmp2 xmd2}
set lower_names {xmd3 xmn3 xmp3 xmp4 xmn4 xmd4}

foreach x $main_x name $upper_names {
    device sky130_fd_pr__pfet_01v8 $name $x $row_y -1.115 -5.49 \
        w 10 l 0.5 nf 2 guard 0 topc 1 botc 0
}
foreach x $main_x name $lower_names {
    device sky130_fd_pr__pfet_01v8 $name [expr {-$x}] [expr {-$row_y}] -1.115 -5.32 \
        w 10 l 0.5 nf 2 guard 0 topc 0 botc 1
}

# Tracks over the upper row: tail twice, then the near side's drain (outn) and the far
# side's drain (outp). Gate buses above the row, near side (inp) first.
set tail_tracks {{1.5 2.1} {9.0 9.6}}
set near_track {4.0 4.5}
set far_track {6.5 7.0}
set near_bus {11.8 12.3}
set far_bus {12.8 13.3}
set gate_pad 10.925
set ring_inner 14.0

foreach turn {0 1} {
    foreach x $main_x role $main_role {
        foreach track $tail_tracks {
            strip_via $turn [expr {$x - $strip}] {*}$track
            strip_via $turn [expr {$x + $strip}] {*}$track
            if {$role eq "dummy"} {
                strip_via $turn $x {*}$track
            }
        }
        switch $role {
            near {
                strip_via $turn $x {*}$near_track
                set top [lindex $near_bus 1]
            }
            far {
                strip_via $turn $x {*}$far_track
                set top [lindex $far_bus 1]
            }
            dummy {
                set top [expr {$ring_inner + 0.4}]
            }
        }
        turned $turn metal1 [expr {$x - 0.625}] $gate_pad [expr {$x + 0.625}] [expr {$gate_pad + 0.23}]
        turned $turn metal1 [expr {$x - 0.23}] $gate_pad [expr {$x + 0.23}] $top
        if {$role eq "near"} {
            strip_via $turn $x {*}$near_bus
        } elseif {$role eq "far"} {
            strip_via $turn $x {*}$far_bus
        }
    }

    foreach track $tail_tracks {
        turned $turn metal2 -10.4 [lindex $track 0] 10.4 [lindex $track 1]
        track_via2 $turn -10.1 {*}$track
        track_via2 $turn 10.1 {*}$track
        strip_via $turn -8.8 {*}$track
        strip_via $turn 8.8 {*}$track
    }
    turned $turn metal2 -13.8 [lindex $near_track 0] 4.2 [lindex $near_track 1]
    turned $turn metal2 -1.6 [lindex $far_track 0] 13.8 [lindex $far_track 1]
    track_via2 $turn -13.5 {*}$near_track
    track_via2 $turn 13.5 {*}$far_track
    turned $turn metal2 -11.8 [lindex $near_bus 0] 4.2 [lindex $near_bus 1]
    turned $turn metal2 -1.6 [lindex $far_bus 0] 11.8 [lindex $far_bus 1]
    track_via2 $turn -11.5 {*}$near_bus
    track_via2 $turn 11.5 {*}$far_bus

    # Verticals beside the pair; the turned copy draws the right-hand ones
    turned $turn metal3 -10.4 -9.6 -9.8 9.6
    turned $turn metal3 -11.8 -13.3 -11.2 12.3
    turned $turn metal3 -13.8 -7.0 -13.2 4.5
}

rect nwell -9.5 -15.1 9.5 15.1
ring nsubdiff nsubdiffcont -9.2 -14.8 9.2 14.8

# TRIM PAIR
# LVT fingers A B B A in their own n-well on trim. A is vh (xmh1, xmh2, drains on outn),
# B is vmid (xmm1, xmm2, drains on outp). The halves are mirrored about the pair's axis.
set trim_y 20.8
set trim_strip 0.395
set trim_x {-3.0 -1.0 1.0 3.0}
set trim_names {xmh1 xmm1 xmm2 xmh2}
set trim_role {near far far near}
set trim_track {20.1 20.6}
set trim_near_track {18.7 19.1}
set trim_far_track {18.0 18.4}
set vh_bus {22.4 22.8}
set vmid_bus {23.2 23.6}

foreach x $trim_x name $trim_names role $trim_role {
    device sky130_fd_pr__pfet_01v8_lvt $name $x $trim_y -0.72 -1.365 \
        w 1.75 l 0.5 nf 1 guard 0 topc 1 botc 0
    set side [expr {$x < 0 ? 1 : -1}]
    set source [expr {$x - $side * $trim_strip}]
    set drain [expr {$x + $side * $trim_strip}]
    strip_via 0 $source {*}$trim_track
    if {$role eq "near"} {
        set track $trim_near_track
        set bus $vh_bus
    } else {
        set track $trim_far_track
        set bus $vmid_bus
    }
    rect metal1 [expr {$drain - 0.115}] [lindex $track 0] [expr {$drain + 0.115}] [expr {$trim_y - 0.9}]
    strip_via 0 $drain {*}$track
    rect metal1 [expr {$x - 0.23}] [expr {$trim_y + 0.9}] [expr {$x + 0.23}] [lindex $bus 1]
    strip_via 0 $x {*}$bus
}

rect metal2 -6.6 [lindex $trim_track 0] 5.34 [lindex $trim_track 1]
strip_via 0 -4.94 {*}$trim_track
strip_via 0 4.94 {*}$trim_track
rect metal2 -13.8 [lindex $trim_near_track 0] 2.9 [lindex $trim_near_track 1]
rect metal2 -0.9 [lindex $trim_far_track 0] 13.8 [lindex $trim_far_track 1]
track_via2 0 -13.5 {*}$trim_near_track
track_via2 0 13.5 {*}$trim_far_track
rect metal3 -13.8 4.0 -13.2 [lindex $trim_near_track 1]
rect metal3 13.2 6.5 13.8 [lindex $trim_far_track 1]

# vh and vmid side by side, leaving on the right
rect metal2 -3.3 [lindex $vh_bus 0] 14.4 [lindex $vh_bus 1]
rect metal2 -1.3 [lindex $vmid_bus 0] 14.4 [lindex $vmid_bus 1]

rect nwell -5.64 16.5 5.64 25.1
ring nsubdiff nsubdiffcont -5.34 16.8 5.34 24.8

# TAIL UNITS
# Main (xmt1..xmt4) and trim (xmtt1, half unit xmtt2) interleaved in one VDD well.
set tail_y 30.3
set tail_strip 0.645
set tail_x {-6.0 -3.6 -1.2 1.2 3.6 6.0}
set tail_names {xmt1 xmtt1 xmt2 xmt3 xmtt2 xmt4}
set tail_width {4 4 4 4 2 4}
set tail_role {main trim main main trim main}
set vdd_track {30.4 30.9}
set tail_trim_track {29.3 29.8}
set tail_main_track {28.3 28.8}
set pbias_bus {33.1 33.6}

foreach x $tail_x name $tail_names width $tail_width role $tail_role {
    set corner [expr {$width == 4 ? -2.49 : -1.49}]
    device sky130_fd_pr__pfet_01v8 $name $x $tail_y -0.97 $corner \
        w $width l 1 nf 1 guard 0 topc 1 botc 0
    set side [expr {$x < 0 ? 1 : -1}]
    set source [expr {$x - $side * $tail_strip}]
    set drain [expr {$x + $side * $tail_strip}]
    strip_via 0 $source {*}$vdd_track
    if {$role eq "main"} {
        strip_via 0 $drain {*}$tail_main_track
    } else {
        strip_via 0 $drain {*}$tail_trim_track
    }
    set pad [expr {$tail_y + $width / 2.0 + 0.025}]
    rect metal1 [expr {$x - 0.48}] $pad [expr {$x + 0.48}] [lindex $pbias_bus 1]
    strip_via 0 $x {*}$pbias_bus
}

rect metal2 -8.4 [lindex $vdd_track 0] 8.4 [lindex $vdd_track 1]
strip_via 0 -8.0 {*}$vdd_track
strip_via 0 8.0 {*}$vdd_track
rect metal2 -10.4 [lindex $tail_main_track 0] 5.7 [lindex $tail_main_track 1]
track_via2 0 -10.1 {*}$tail_main_track
rect metal3 -10.4 9.0 -9.8 [lindex $tail_main_track 1]
rect metal2 -6.6 [lindex $tail_trim_track 0] 3.3 [lindex $tail_trim_track 1]
track_via2 0 -6.3 {*}$tail_trim_track
track_via2 0 -6.3 {*}$trim_track
rect metal3 -6.6 [lindex $trim_track 0] -6.0 [lindex $tail_trim_track 1]
rect metal2 -6.48 [lindex $pbias_bus 0] 14.4 [lindex $pbias_bus 1]

rect nwell -8.7 26.4 8.7 35.2
ring nsubdiff nsubdiffcont -8.4 26.7 8.4 34.9

# LOADS
# Four high-resistance poly bars: a dummy, xrn, xrp, a dummy, inside a substrate ring.
set load_y -38.9
device sky130_fd_pr__res_high_po_1p41 xrload 0 $load_y -3.54 -21.08 \
    w 1.41 l 38 nx 4 guard 0

ring psubdiff psubdiffcont -5.4 -61.7 5.4 -16.1
rect metal1 -5.4 [expr {$load_y - 21.0}] 5.4 [expr {$load_y - 19.0}]
rect metal1 -5.4 [expr {$load_y + 19.1}] -2.18 [expr {$load_y + 20.9}]
rect metal1 2.18 [expr {$load_y + 19.1}] 5.4 [expr {$load_y + 20.9}]
rect metal2 -13.8 -19.6 -0.6 -19.1
rect metal2 0.6 -19.6 13.8 -19.1
track_via2 0 -13.5 -19.6 -19.1
track_via2 0 13.5 -19.6 -19.1
strip_via 0 -0.945 -19.6 -19.1
strip_via 0 0.945 -19.6 -19.1
rect metal3 -13.8 -19.6 -13.2 -6.5
rect metal3 13.2 -19.6 13.8 -4.0

# PORTS
set ports {
    inp metal3 -11.8 -0.3 -11.2 0.3
    inn metal3 11.2 -0.3 11.8 0.3
    vh metal2 13.8 22.4 14.4 22.8
    vmid metal2 13.8 23.2 14.4 23.6
    pbias metal2 13.8 33.1 14.4 33.6
    outp metal3 13.2 -0.3 13.8 0.3
    outn metal3 -13.8 -0.3 -13.2 0.3
    vdd metal1 -0.3 34.1 0.3 34.9
    vss metal1 -0.3 -61.7 0.3 -60.9
}
set index 0
foreach {name layer x1 y1 x2 y2} $ports {
    incr index
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

select top cell
gds write zcd_preamp.gds
quit -noprompt
