# PIN PLACES
# The macro puts the sequencer right of the pump. The pump's steering, preset and enable
# inputs, POWER_DOWN and HOLD_MID, the latch's decision and the clock arrive on the left
# edge, each level with the route that feeds it, and SHORT leaves from the bottom towards
# the input switches. The controller's pins are on the right edge, which is the macro's.
# Every place lies on the layer's track grid, so the macro's routes meet the pins exactly
# there.
foreach {pin y} {upf 7.14 up 9.86 dn 13.26 dnf 15.98 preset 18.70 pump_en 21.42 power_down 24.14 hold_mid 26.18
                 dec 48.62 clk 66.98} {
  place_pin -pin_name $pin -layer met3 -location [list 0 $y] -pin_size {0.8 0.3} -force_to_die_boundary
}
place_pin -pin_name short_in -layer met2 -location {5.29 0} -pin_size {0.28 0.8} -force_to_die_boundary
foreach {pin y} {rst_n 9.86 en 20.06 refresh 30.26 sleep 40.46 done 49.98 fail 60.18 busy 69.7} {
  place_pin -pin_name $pin -layer met3 -location [list 80.0 $y] -pin_size {0.8 0.3} -force_to_die_boundary
}
