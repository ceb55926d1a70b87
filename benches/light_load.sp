Light-load pattern: drawn macro with the routed sequencer, calibrated, then two wakes of 200 cycles

* SUPPLIES AND REFERENCES
* Every current that the macro draws comes from vdd; the bias sink has its own supply.
vdd vdd 0 pwl(0 0 100n {vdd})
vvu vu_src 0 pwl(0 0 100n {0.6 + 0})
rvu vu_src vu 100
vvl vl_src 0 pwl(0 0 100n {0.2 + 0})
rvl vl_src vl 100

* CHIP'S BIAS SINK
vsink sink_supply 0 {vdd}
isink sink_supply sink_gate pwl(0 0 100n 10u)
xmsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsink iref sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_iref iref 0 20f

* CLOCK AND CONTROL
* Rising edges at 5 ns + 20 ns k. EN rises before edge 10 and DONE comes near edge 57.
* The channel sleeps from edge 65. The first period starts at W0 = edge 80 with REFRESH
* held through the window that opens after BUSY falls, and SLEEP is sampled high again at
* edge 103, 23 cycles awake. The second starts at W0 = edge 280 with no window and sleeps
* again from edge 296, 16 cycles awake. Each period is 200 cycles, so the pattern's
* average weights the first once and the second three times, a window in every fourth wake.
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 150n 0 150.1n {vdd})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 200n 0 200.1n {vdd})
ren en_src en 1k
vrefresh refresh_src 0 pwl(0 0 1586n 0 1586.1n {vdd} 1806n {vdd} 1806.1n 0)
rrefresh refresh_src refresh 1k
vsleep sleep_src 0 pwl(0 0 1286n 0 1286.1n {vdd} 1586n {vdd} 1586.1n 0 2046n 0 2046.1n {vdd}
+ 5586n {vdd} 5586.1n 0 5906n 0 5906.1n {vdd})
rsleep sleep_src sleep 1k

* INPUT
* +-20 mV in turn, so OUT toggles in every detection cycle.
vinp inp_src 0 pulse(-20m 20m 6n 100p 100p 19.9n 40n)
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
save time v(vdd) v(clk) v(done) v(fail) v(busy) v(sleep) v(refresh) i(vdd)
tran 20p 9620n 0 200p
write light_load.raw time v(vdd) v(clk) v(done) v(fail) v(busy) v(sleep) v(refresh) i(vdd)
.endc
.end
