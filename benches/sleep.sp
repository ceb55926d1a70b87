Sleep current: drawn macro with the routed sequencer, detection and then sleep

* SUPPLIES AND REFERENCES
* Every current that the macro draws comes from vdd; the bias sink has its own supply.
vdd vdd 0 pwl(0 0 100n {vdd})
vvu vu_src 0 pwl(0 0 100n {0.6 + 0})
rvu vu_src vu 100
vvl vl_src 0 pwl(0 0 100n {0.2 + 0})
rvl vl_src vl 100

* CHIP'S BIAS SINK
* An NMOS mirror with its own reference, as the chip's would be, wide enough to stay
* saturated at the 0.28 V that the pin sits at, at slow. With the macro's IREF
* path open in sleep it pulls the pin down to 0 V.
vsink sink_supply 0 {vdd}
isink sink_supply sink_gate pwl(0 0 100n 10u)
xmsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsink iref sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_iref iref 0 20f

* CLOCK AND CONTROL
* EN stays low, so the sequencer rests in IDLE and clocks the same flops as after DONE
* with no window open, and SLEEP is honoured. SLEEP rises 1 ns after the edge at 605 ns,
* so the macro sleeps from the edge at 625 ns. The clock stops low from 1217 ns.
vclk_free clk_free 0 pulse(0 1 5n 100p 100p 9.9n 20n)
vclock_run clock_run 0 pwl(0 1 1217n 1 1217.001n 0)
bclk clk_src 0 v = v(clk_free) * v(clock_run) * {vdd}
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 150n 0 150.1n {vdd})
rrst rst_src rst_n 1k
ven en_src 0 0
ren en_src en 1k
vrefresh refresh_src 0 0
rrefresh refresh_src refresh 1k
vsleep sleep_src 0 pwl(0 0 606n 0 606.1n {vdd})
rsleep sleep_src sleep 1k

* INPUT
* +-50 mV in turn, beyond the untrimmed offset, so OUT toggles every cycle in detection.
vinp inp_src 0 pulse(-50m 50m 6n 100p 100p 19.9n 40n)
rinp inp_src inp 200
vinn inn_src 0 0
rinn inn_src inn 200
rvcal inn_src vcal 200

* DEVICE UNDER TEST
xdut inp inn vcal clk iref vu vl rst_n en refresh sleep out done fail busy vdd 0 zcd_macro
cout out 0 20f
cbusy busy 0 20f
cdone done 0 20f
cfail fail 0 20f

.control
set num_threads=1
save time v(vdd) v(clk) v(out) v(busy) v(sleep) i(vdd) v(iref)
tran 20p 1800n 0 200p

* DETECTION
* Whole cycles from 305 ns to 605 ns, falling edge to falling edge.
meas tran idd_detect avg i(vdd) from=315n to=595n
meas tran vdd_level avg v(vdd) from=315n to=595n
let power_detect_uw = -idd_detect * vdd_level * 1e6

* SLEEP WITH THE CLOCK RUNNING
* The first 10 cycles of sleep are left out, while pbias rises and the pin collapses.
meas tran idd_running avg i(vdd) from=835n to=1195n
let sleep_running_ua = -idd_running * 1e6

* SLEEP WITH THE CLOCK STOPPED
meas tran idd_stopped avg i(vdd) from=1700n to=1800n
let sleep_stopped_ua = -idd_stopped * 1e6

* BUSY AND THE PIN IN SLEEP
meas tran busy_asleep find v(busy) at=1195n
meas tran pin_asleep find v(iref) at=1195n
let busy_flag = busy_asleep > vdd_level / 2 ? 1 : 0

echo "power_detect_uw = $&power_detect_uw"
echo "sleep_running_ua = $&sleep_running_ua"
echo "sleep_stopped_ua = $&sleep_stopped_ua"
echo "busy_asleep = $&busy_flag"
echo "pin_asleep_v = $&pin_asleep"
.endc
.end
