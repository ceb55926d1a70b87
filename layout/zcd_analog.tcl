# The five drawn blocks are read from the GDS that their own scripts wrote in this folder.
# Read-only cells are written back unchanged, where Magic's own GDS would lose the high
# resistance poly's implant.
gds readonly true
foreach block {zcd_inswitch zcd_preamp zcd_latch zcd_pump zcd_bias} {
    gds read $block.gds
}
cellname create zcd_analog
load zcd_analog
snap internal

# HELPERS
# Coordinates are in the frame of the pump, which is placed at the origin.
source [file join [file dirname [info script]] routing.tcl]

proc place {block x y {orient ""}} {
    getcell $block {*}$orient child 0 0 parent [um $x] [um $y]
}

# FLOORPLAN
# The preamplifier stands left of the pump with its trim inputs level with the top of
# the holding array. The latch sits above it, turned by 180 degrees so that its inputs
# face the preamplifier's outputs, and the input switches sit below it on the same axis.
set axis -40.4
set right_edge 138.0
set bottom_edge -62.0
set top_edge 101.0
set preamp_y 15.0
set latch_y 63.5
set inswitch_y -52.0
set bias_x -12.0
set bias_y 80.0
place zcd_pump 0 0
place zcd_preamp $axis $preamp_y
place zcd_latch $axis $latch_y 180
place zcd_inswitch $axis $inswitch_y
place zcd_bias $bias_x $bias_y

# PREAMPLIFIER TO LATCH
# outp and outn are mirror images about the axis. Each climbs on metal4 from the top of
# its drain strap, crosses the latch's clock bar on metal5 and lands on the input's
# metal4 inside it, widened towards the axis, where the bar leaves room for via4.
foreach side {1 -1} {
    set drain [expr {$axis + 13.5 * $side}]
    set landing [expr {$axis + 1.81 * $side}]
    set stripe [expr {$axis + 2.6 * $side}]
    via3 $drain 33.0
    vwire metal4 $drain 33.0 52.0
    hwire metal4 52.0 $drain $landing
    via4 $landing 52.0
    vwire metal5 $landing 52.0 61.5 1.6
    via4 $landing 61.5
    rect metal4 [expr {$landing - 0.6 * $side}] 60.9 [expr {$stripe + 0.2 * $side}] 62.1
}

# TRIM GATE
# vh and vmid leave the preamplifier side by side on metal4. vmid drops on metal3 to the
# divider's tap at the foot of the pump, and vh goes on to the array's metal5 strap.
set vh_y [expr {$preamp_y + 22.6}]
set vmid_y [expr {$preamp_y + 23.4}]
rect metal2 -26.0 [expr {$vh_y - 0.2}] -24.6 [expr {$vh_y + 0.2}]
stack -24.8 $vh_y 2 4
rect metal2 -26.0 [expr {$vmid_y - 0.2}] -23.6 [expr {$vmid_y + 0.2}]
stack -23.8 $vmid_y 2 4
hwire metal4 $vmid_y -23.8 -17.7
via3 -17.7 $vmid_y
vwire metal3 -17.7 $vmid_y -4.6
hwire metal4 $vh_y -24.8 -8.0
via4 -8.0 $vh_y
rect metal5 -8.8 [expr {$vh_y - 0.8}] -0.8 [expr {$vh_y + 0.8}]

# CLOCK
# One clock track runs above the blocks, with drops to the latch and to the pump.
set clock_y 97.0
set latch_clock_y [expr {$latch_y + 25.6}]
via1 [expr {$axis + 2.9}] $latch_clock_y
hwire metal2 $latch_clock_y [expr {$axis + 2.9}] -32.5 0.32
stack -32.5 $latch_clock_y 2 4
vwire metal4 -32.5 $latch_clock_y $clock_y
hwire metal4 $clock_y -32.5 $right_edge
via3 23.8 62.4
vwire metal4 23.8 62.4 $clock_y

# LATCH OUTPUT
# OUT climbs beside the bias block, 1.34 um clear of its wake capacitor (capm.11), before
# it turns towards the sequencer.
set out_y [expr {$latch_y + 15.2}]
set out_track 91.0
set out_x -31.7
via2 [expr {$axis + 3.56}] $out_y
hwire metal3 $out_y [expr {$axis + 3.56}] $out_x
vwire metal3 $out_x $out_y $out_track
hwire metal3 $out_track $out_x $right_edge

# INPUT SWITCHES TO PREAMPLIFIER
# inp_int and inn_int are mirror images about the axis. Each leaves the switches' top on
# metal4, runs out to its gate strap and climbs beside the loads to the strap's foot.
set switch_top [expr {$inswitch_y + 1.2}]
foreach side {-1 1} {
    set tap [expr {$axis + 1.3 * $side}]
    set strap [expr {$axis + 11.5 * $side}]
    via3 $tap $switch_top
    hwire metal4 $switch_top $tap $strap
    vwire metal4 $strap $switch_top [expr {$preamp_y - 12.0}]
    via3 $strap [expr {$preamp_y - 12.0}]
}

# BIAS
# pbias reaches the preamplifier's tails and the pump's delay line on metal4. nbias
# crosses to the pump on metal5, above the pump's logic, and drops straight onto its
# strap. IREF climbs from the bias's top edge on metal3 above the VDD strap, and leaves
# for its pin on metal5, which turns to metal4 at the top edge to pass under the supplies.
set pbias_y [expr {$bias_y + 2.32}]
set nbias_y [expr {$bias_y - 2.3}]
set tail_y [expr {$preamp_y + 33.35}]
rect metal2 -26.0 [expr {$tail_y - 0.25}] -24.6 [expr {$tail_y + 0.25}]
stack -24.8 $tail_y 2 4
hwire metal4 $tail_y -24.8 -6.0
via3 -6.0 52.0
vwire metal4 -6.0 $tail_y $pbias_y
stack [expr {$bias_x - 5.2}] $pbias_y 2 4
hwire metal4 $pbias_y [expr {$bias_x - 5.2}] -6.0
set iref_x [expr {$bias_x - 11.74}]
set iref_y [expr {$bias_y + 4.4}]
set iref_track 86.0
vwire metal3 $iref_x $iref_y $iref_track
via3 $iref_x $iref_track
hwire metal4 $iref_track $iref_x -10.0
via4 -10.0 $iref_track
vwire metal5 -10.0 $iref_track [expr {$top_edge - 1.5}] 1.6
via4 -10.0 [expr {$top_edge - 1.5}]
vwire metal4 -10.0 [expr {$top_edge - 1.5}] $top_edge
stack [expr {$bias_x - 5.2}] $nbias_y 2 5
hwire metal5 $nbias_y [expr {$bias_x - 5.2}] 32.6 1.6
via4 32.6 $nbias_y
vwire metal4 32.6 $nbias_y 62.4
via3 32.6 62.4

# INPUTS AND SHORT
# INP, INN and VCAL leave the switches on metal4 for the bottom edge. SHORT runs along the
# bottom on metal3 to the sequencer's side.
set short_track [expr {$bottom_edge + 1.5}]
foreach {name x y} [list inp [expr {$axis - 2.6}] $inswitch_y vcal $axis [expr {$inswitch_y + 1.2}] inn [expr {$axis + 2.6}] $inswitch_y] {
    if {$name eq "vcal"} {
        via3 $x $y
    } else {
        stack $x $y 2 4
    }
    vwire metal4 $x $y $bottom_edge
}
set short_x [expr {$axis - 2.92}]
set short_y [expr {$inswitch_y - 3.35}]
via1 $short_x $short_y
via2 $short_x $short_y
hwire metal3 $short_y $short_x -45.0
vwire metal3 -45.0 $short_y $short_track
hwire metal3 $short_track -45.0 $right_edge

# PRESET AND PUMP_EN
# Both leave the pump's tracks at its right end on metal3 for the right edge, level with
# the sequencer's pins, above the steering routes that the macro drops from the pads.
set preset_y 48.70
set pump_en_y 51.42
set pump_end 137.6
hwire metal3 $preset_y $pump_end $right_edge
vwire metal3 $pump_end 49.6 $pump_en_y
hwire metal3 $pump_en_y $pump_end $right_edge

# POWER_DOWN
# From the right edge, level with the sequencer's pin, up the edge on metal4 and back
# across the top on metal3, between OUT and the clock, with drops on metal2 to the bias's
# and the latch's top edges.
set power_down_y 54.14
set power_down_track 94.0
set power_down_x 135.5
hwire metal3 $power_down_y $power_down_x $right_edge
via3 $power_down_x $power_down_y
vwire metal4 $power_down_x $power_down_y $power_down_track
via3 $power_down_x $power_down_track
set latch_power_down_x [expr {$axis + 6.56}]
hwire metal3 $power_down_track $latch_power_down_x $power_down_x
foreach {x y} [list $latch_power_down_x [expr {$latch_y + 26.6}] [expr {$bias_x - 16.3}] [expr {$bias_y + 4.4}]] {
    via2 $x $power_down_track
    vwire metal2 $x $y $power_down_track
}

# HOLD_MID
# From the pump's track at its right end, up on metal4 past PRESET and PUMP_EN to the right
# edge, level with the sequencer's pin.
set hold_mid_y 56.18
set hold_mid_x 137.75
hwire metal3 48.0 $pump_end $hold_mid_x
via3 $hold_mid_x 48.0
vwire metal4 $hold_mid_x 48.0 $hold_mid_y
via3 $hold_mid_x $hold_mid_y
hwire metal3 $hold_mid_y $hold_mid_x $right_edge

# VU, VL to the bottom edge
vwire metal2 -9.5 -14.3 $bottom_edge 0.37
vwire metal2 -10.3 -8.5 $bottom_edge 0.37

# SUPPLIES
# VDD runs on a metal5 spine at the left edge and VSS on a metal4 spine inside it. Every
# block takes its rails from them on metal5, except the switches, which lie below the
# gate straps and take them on metal2 and metal3.
set vdd_x -64.0
set vss_x -60.0
vwire metal5 $vdd_x [expr {$inswitch_y - 5.2}] $top_edge 2.0
vwire metal4 $vss_x [expr {$inswitch_y - 2.1}] $top_edge 2.0
proc vdd_tap {x y} {
    stack $x $y 1 5
    hwire metal5 $y $::vdd_x $x 1.6
}
proc vss_tap {x y} {
    stack $x $y 1 5
    via4 $::vss_x $y
    hwire metal5 $y $::vss_x $x 1.6
}
vdd_tap -47.4 [expr {$preamp_y + 34.5}]
vss_tap $axis [expr {$preamp_y - 61.3}]
vdd_tap [expr {$axis + 6.4}] 71.1
stack -4.0 71.1 1 5
hwire metal5 71.1 [expr {$axis + 6.4}] -4.0 1.6
vss_tap [expr {$axis - 6.4}] 88.0
vss_tap -8.0 65.0
vdd_tap -14.0 [expr {$bias_y + 3.4}]
stack -14.0 [expr {$bias_y - 5.8}] 1 4
vwire metal4 -14.0 [expr {$bias_y - 5.8}] 65.0
via4 -14.0 65.0
set switch_vss [expr {$inswitch_y - 2.1}]
set switch_vdd [expr {$inswitch_y - 5.2}]
stack -43.3 $switch_vss 1 3
hwire metal3 $switch_vss -43.3 $vss_x 0.5
via3 $vss_x $switch_vss
via1 -43.3 $switch_vdd
hwire metal2 $switch_vdd -43.3 $vdd_x 0.5
stack $vdd_x $switch_vdd 2 5

# PORTS
set index 0
foreach {name layer x y} [list \
    inp metal4 [expr {$axis - 2.6}] $bottom_edge \
    inn metal4 [expr {$axis + 2.6}] $bottom_edge \
    vcal metal4 $axis $bottom_edge \
    clk metal4 $right_edge $clock_y \
    iref metal4 -10.0 $top_edge \
    vu metal2 -9.5 $bottom_edge \
    vl metal2 -10.3 $bottom_edge \
    short metal3 $right_edge $short_track \
    preset metal3 $right_edge $preset_y \
    pump_en metal3 $right_edge $pump_en_y \
    power_down metal3 $right_edge $power_down_y \
    hold_mid metal3 $right_edge $hold_mid_y \
    up metal4 120.2 52.8 \
    dn metal4 126.6 52.0 \
    upf metal4 113.8 52.8 \
    dnf metal4 133.0 52.0 \
    out metal3 $right_edge $out_track \
    vdd metal5 $vdd_x $top_edge \
    vss metal4 $vss_x $top_edge] {
    incr index
    set half 0.15
    if {$name in {up dn upf dnf}} {
        via3 $x $y
        set half 0.25
    }
    pin $name $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $index
}

# NET NAMES
# Inner nets keep the schematic's names in the extracted netlist and in probes.
foreach {name layer x y} [list \
    vh metal5 -4.0 $vh_y \
    vmid metal3 -17.7 20.0 \
    inp_int metal4 [expr {$axis - 11.5}] -20.0 \
    inn_int metal4 [expr {$axis + 11.5}] -20.0 \
    outp metal5 [expr {$axis + 1.81}] 56.0 \
    outn metal5 [expr {$axis - 1.81}] 56.0 \
    nbias metal5 10.0 $nbias_y \
    pbias metal4 -6.0 60.0] {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

select top cell
gds write zcd_analog.gds
quit -noprompt
