Sleep current: drawn macro with the routed sequencer, detection, sleep, wake and sleep again

* The run starts from 0 V everywhere with VDD ramping up (uic). An operating point of the
* macro's standard cells costs several minutes, and the sequencer is reset anyway.

* SUPPLIES AND REFERENCES
* Every current that the macro draws comes from vdd; the bias sink has its own supply.
vdd vdd 0 pwl(0 0 20n {vdd})
vvu vu_src 0 pwl(0 0 20n {0.6 + 0})
rvu vu_src vu 100
vvl vl_src 0 pwl(0 0 20n {0.2 + 0})
rvl vl_src vl 100

* CHIP'S BIAS SINK
* An NMOS mirror with its own reference, as the chip's would be, wide enough to stay
* saturated at the 0.28 V that the pin sits at, at slow. With the macro's IREF path open
* in sleep it pulls the pin down to 0 V.
vsink sink_supply 0 {vdd}
isink sink_supply sink_gate pwl(0 0 20n 10u)
xmsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsink iref sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_iref iref 0 20f

* CLOCK AND CONTROL
* Rising edges at 5 ns + 20 ns k, the last at edge 20, after which the clock stays low.
* EN stays low, so the sequencer rests in IDLE and clocks the same flops as after DONE
* with no window open, and SLEEP is honoured. SLEEP is sampled high at edges 8 to 13 and
* from 19 on, so W0 is edge 14 and BUSY falls at edge 18.
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n 21)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 30n 0 30.1n {vdd})
rrst rst_src rst_n 1k
ven en_src 0 0
ren en_src en 1k
vrefresh refresh_src 0 0
rrefresh refresh_src refresh 1k
vsleep sleep_src 0 pwl(0 0 146n 0 146.1n {vdd} 266n {vdd} 266.1n 0 366n 0 366.1n {vdd})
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
* The 1 ns largest step lets the 490 ns with the clock stopped cost few steps.
tran 20p 900n 0 1n uic
write sleep.raw time v(vdd) v(clk) v(out) v(busy) v(sleep) i(vdd) v(iref)

* DETECTION
* Three whole cycles, falling edge to falling edge, once the bias has started.
meas tran idd_detect avg i(vdd) from=95n to=155n
meas tran vdd_level avg v(vdd) from=95n to=155n
let power_detect_uw = -idd_detect * vdd_level * 1e6
let detect_ua = -idd_detect * 1e6

* SLEEP WITH THE CLOCK RUNNING
* Three cycles from 30 ns after S0, once pbias has risen and the pin has collapsed, and
* before SLEEP falls at 266 ns.
meas tran idd_running avg i(vdd) from=195n to=255n
let sleep_running_ua = -idd_running * 1e6
meas tran busy_asleep find v(busy) at=255n
meas tran pin_asleep find v(iref) at=255n
let busy_flag = busy_asleep > vdd_level / 2 ? 1 : 0

* WAKE
* The charge drawn from W0 (edge 14) until BUSY falls at edge 18.
meas tran wake_charge integ i(vdd) from=285n to=365n
let wake_charge_pc = -wake_charge * 1e12
meas tran busy_awake find v(busy) at=378n
let busy_ready = busy_awake < vdd_level / 2 ? 1 : 0

* SLEEP WITH THE CLOCK STOPPED
* The last 100 ns of 490 ns with the clock stopped low.
meas tran idd_stopped avg i(vdd) from=800n to=900n
let sleep_stopped_ua = -idd_stopped * 1e6

* LIGHT LOAD
* A wake of 200 cycles, awake for the wake's 4 and 12 detection cycles, and a refresh
* window of 7 more in every fourth wake, taken at the detection current. The rest of the
* 200 cycles sleep with the clock running.
let awake_cycles = 4 + 12 + 7 / 4
let light_load_ua = (wake_charge_pc * 1e-12 / 20e-9 + (12 + 7 / 4) * detect_ua * 1e-6 + (200 - awake_cycles) * sleep_running_ua * 1e-6) / 200 * 1e6
let awake_share_pct = awake_cycles / 200 * 100

echo "power_detect_uw = $&power_detect_uw"
echo "sleep_running_ua = $&sleep_running_ua"
echo "sleep_stopped_ua = $&sleep_stopped_ua"
echo "busy_asleep = $&busy_flag"
echo "busy_after_wake = $&busy_ready"
echo "pin_asleep_v = $&pin_asleep"
echo "wake_charge_pc = $&wake_charge_pc"
echo "light_load_ua = $&light_load_ua"
echo "awake_share_pct = $&awake_share_pct"
.endc
.end
