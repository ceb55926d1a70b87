Bias mirror output currents and power-down

* SUPPLIES
* The mirror has its own supply, so that its current less IREF is the nbias current.
vdd vdd 0 {vdd}
vdd_bias vdd_bias 0 {vdd}

* DEVICE UNDER TEST
vawake awake 0 0
iref iref 0 10u
xdut iref pbias nbias awake vdd_bias 0 zcd_bias

* PMOS UNIT ON PBIAS
* One preamplifier tail unit with its drain 0.8 V below VDD, the tail's headroom at tt.
vtail tail 0 {vdd - 0.8}
xmunit tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS UNIT ON NBIAS
* One of the pump's W 1 L 1 delay-line units with its drain at mid-rail.
vstage stage 0 {vdd/2}
xmpump stage nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER-DOWN COPY
* A second copy, on its own supply, sleeps from 200 ns to 1200 ns. The chip's sink is an
* NMOS mirror whose reference comes from its own source, so the pin falls to the sink's
* floor while the switch is open, as it does on the chip.
vdd_sleep vdd_sleep 0 {vdd}
vpd power_down 0 pwl(0 0 200n 0 200.1n {vdd} 1200n {vdd} 1200.1n 0)
xsleep pin sleep_pbias sleep_nbias power_down vdd_sleep 0 zcd_bias

* CHIP'S SINK
vsink_supply sink_supply 0 {vdd}
isink_ref sink_supply sink_gate 10u
xmsink_ref sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsink pin sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PREAMPLIFIER TAILS ON PBIAS
* Every tail device of the preamplifier, main and trim, with the drains at the main
* tail's headroom at tt.
vtails tails 0 {vdd - 0.8}
xmt1 tails sleep_pbias vdd_sleep vdd_sleep sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2 tails sleep_pbias vdd_sleep vdd_sleep sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt3 tails sleep_pbias vdd_sleep vdd_sleep sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt4 tails sleep_pbias vdd_sleep vdd_sleep sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtt1 tails sleep_pbias vdd_sleep vdd_sleep sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtt2 tails sleep_pbias vdd_sleep vdd_sleep sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save pbias nbias vdd vdd_bias vdd_sleep vtail#branch vstage#branch vdd_bias#branch sleep_pbias pin power_down vdd_sleep#branch

* MIRROR CURRENTS
op
let nbias_ua = -i(vdd_bias)*1e6 - 10
let unit_ua = i(vtail)*1e6
let pump_unit_ua = -i(vstage)*1e6
let pbias_vsg_v = v(vdd_bias) - v(pbias)
let nbias_vgs_v = v(nbias)
echo "nbias_ua = $&nbias_ua"
echo "unit_ua = $&unit_ua"
echo "pump_unit_ua = $&pump_unit_ua"
echo "pbias_vsg_v = $&pbias_vsg_v"
echo "nbias_vgs_v = $&nbias_vgs_v"

* POWER-DOWN AND WAKE
* Supply current and pin at the end of the power-down, then the time from power_down
* falling until pbias stays within 5 mV of its level before the power-down. Gear
* integration is used because trapezoidal steps leave an undamped ringing of about
* 1 uA in the currents of the nodes that sources hold.
option method=gear
tran 0.1n 1400n 0 0.5n
let supply_ua = -i(vdd_sleep)*1e6
meas tran pbias_awake find v(sleep_pbias) at=199n
meas tran supply_end find supply_ua at=1199n
meas tran pin_end find v(pin) at=1199n
let power_down_rel = v(power_down)/v(vdd_sleep)
meas tran t_wake when power_down_rel=0.5 fall=1
let pbias_error = abs(v(sleep_pbias) - pbias_awake)
meas tran error_end find pbias_error at=1399n
meas tran t_settled when pbias_error=5m cross=last from=1200n
let wake_ns = (t_settled - t_wake)*1e9
* A pbias still outside 5 mV at the end of the run is given the whole window.
if error_end > 5m
    let wake_ns = (1400n - t_wake)*1e9
end
let sleep_ua = supply_end
let pin_sleep_v = pin_end
echo "sleep_ua = $&sleep_ua"
echo "pin_sleep_v = $&pin_sleep_v"
echo "wake_ns = $&wake_ns"
.endc
.end
