# The analog part comes from this folder and the routed sequencer from the flow's results.
# Read-only cells are written back as they were read.
gds readonly true
gds read zcd_analog.gds
gds read ../flow/results/sky130hd/zcd_sequencer/base/6_final.gds
cellname create zcd_macro
load zcd_macro
snap internal

# HELPERS
# Coordinates are in the frame of the analog part, whose pump has its origin at 0, 0.
source [file join [file dirname [info script]] routing.tcl]

# FLOORPLAN
# The sequencer stands right of the pump, level with the pump's steering inputs, so that
# UP, DN, UPF and DNF are the shortest routes of the macro.
set sequencer_x 146.0
set sequencer_y 30.0
set analog_right 138.0
set left_edge -65.0
set bottom_edge -62.0
set top_edge 110.0
set right_edge [expr {$sequencer_x + 80.0}]
getcell zcd_analog child 0 0 parent 0 0
getcell zcd_sequencer child 0 0 parent [um $sequencer_x] [um $sequencer_y]

proc sequencer_pin {y} {
    return [expr {$::sequencer_y + $y}]
}

# STEERING
# Each output drops on metal4 from its pad on the pump to its own track, then runs on metal3
# to the sequencer's pin. The tracks are stacked so that no route crosses another.
foreach {name x pin_y} {upf 113.8 7.14 up 120.2 9.86 dn 126.6 13.26 dnf 133.0 15.98} {
    set pad_y [expr {$name in {up upf} ? 52.8 : 52.0}]
    set y [sequencer_pin $pin_y]
    vwire metal4 $x $pad_y $y
    via3 $x $y
    hwire metal3 $y $x [expr {$sequencer_x + 0.4}]
}

# PRESET, PUMP ENABLE, POWER-DOWN AND VMID HOLD
# The analog part brings them out on its right edge, level with the sequencer's pins.
foreach {name pin_y} {preset 18.70 pump_en 21.42 power_down 24.14 hold_mid 26.18} {
    hwire metal3 [sequencer_pin $pin_y] $analog_right [expr {$sequencer_x + 0.4}]
}

# CLOCK
# One CLK pin on the top edge feeds the analog part's clock track and the sequencer.
set clock_y 97.0
set clock_x 140.5
hwire metal4 $clock_y $analog_right $clock_x
vwire metal4 $clock_x $clock_y $top_edge
via3 $clock_x [sequencer_pin 66.98]
hwire metal3 [sequencer_pin 66.98] $clock_x [expr {$sequencer_x + 0.4}]

# DECISION
# OUT crosses the clock track on metal5 and the supply tracks on metal4 to its pin.
set out_y 91.0
set out_x 137.0
via3 $out_x $out_y
via4 $out_x $out_y
vwire metal5 $out_x $out_y 99.5 1.6
via4 $out_x 99.5
vwire metal4 $out_x 99.5 $top_edge
hwire metal3 $out_y $analog_right 139.2
vwire metal3 139.2 $out_y [sequencer_pin 48.62]
hwire metal3 [sequencer_pin 48.62] 139.2 [expr {$sequencer_x + 0.4}]

# SHORT
set short_y [expr {$bottom_edge + 1.5}]
set short_x [expr {$sequencer_x + 5.29}]
hwire metal3 $short_y $analog_right $short_x
via2 $short_x $short_y
vwire metal2 $short_x $short_y [expr {$sequencer_y + 0.4}] 0.28

# SUPPLIES
# VDD and VSS leave the analog part's spines along the top and drop beside the sequencer,
# VDD on metal5 and VSS on metal4, to the ends of its metal5 straps.
set vdd_y 103.0
set vss_y 106.5
set vdd_x 141.2
set vss_x 144.4
vwire metal5 -64.0 102.0 $top_edge 2.0
vwire metal4 -60.0 102.0 $top_edge 2.0
hwire metal5 $vdd_y -64.0 $vdd_x 1.6
vwire metal5 $vdd_x [sequencer_pin 29.92] $vdd_y 1.6
foreach strap {29.92 57.12} {
    hwire metal5 [sequencer_pin $strap] $vdd_x [expr {$sequencer_x + 2.0}] 1.6
}
via4 -60.0 $vss_y
hwire metal5 $vss_y -60.0 $vss_x 1.6
via4 $vss_x $vss_y
vwire metal4 $vss_x [sequencer_pin 16.32] $vss_y 1.2
foreach strap {16.32 43.52 70.72} {
    via4 $vss_x [sequencer_pin $strap]
    hwire metal5 [sequencer_pin $strap] $vss_x [expr {$sequencer_x + 2.0}] 1.6
}

# IREF
vwire metal4 -10.0 101.0 $top_edge

# PINS
# Every pin is on metal at the macro's edge, in the order of the channel's subcircuit.
set index 0
foreach {name layer side place} [list \
    inp metal4 bottom -43.0 \
    inn metal4 bottom -37.8 \
    vcal metal4 bottom -40.4 \
    clk metal4 top $clock_x \
    iref metal4 top -10.0 \
    vu metal2 bottom -9.5 \
    vl metal2 bottom -10.3 \
    rst_n metal3 right [sequencer_pin 9.86] \
    en metal3 right [sequencer_pin 20.06] \
    refresh metal3 right [sequencer_pin 30.26] \
    sleep metal3 right [sequencer_pin 40.46] \
    out metal4 top $out_x \
    done metal3 right [sequencer_pin 49.98] \
    fail metal3 right [sequencer_pin 60.18] \
    busy metal3 right [sequencer_pin 69.7] \
    vdd metal5 top -64.0 \
    vss metal4 top -60.0] {
    incr index
    set half [expr {$name in {vdd vss} ? 1.0 : 0.15}]
    switch $side {
        bottom { pin $name $layer [expr {$place - $half}] $bottom_edge [expr {$place + $half}] [expr {$bottom_edge + 0.5}] $index }
        top { pin $name $layer [expr {$place - $half}] [expr {$top_edge - 0.5}] [expr {$place + $half}] $top_edge $index }
        right { pin $name $layer [expr {$right_edge - 0.8}] [expr {$place - 0.15}] $right_edge [expr {$place + 0.15}] $index }
    }
}

# OUTLINE
# The LEF's size is the macro's edges, which every pin touches.
property FIXED_BBOX "[expr {round($left_edge * 200)}] [expr {round($bottom_edge * 200)}] [expr {round($right_edge * 200)}] [expr {round($top_edge * 200)}]"

select top cell
gds write zcd_macro.gds
lef write zcd_macro.lef
quit -noprompt
