Sleep and wake: whole channel with the sequencer, calibrated, then four sleeps

* Noise stands in for the devices' own, which are silent in transient. Its rms value
* is an estimate from .noise (benches/noise.sp, preamplifier and latch together, the
* largest of the three corners), drawn once a cycle from the run's seed.
.param noise_rms = 0.33m
.include "$ROOT/spice/zcd_sequencer_timing.spice"
.model zcd_sequencer_model d_cosim simulation="$ROOT/build/cosim/zcd_sequencer_cosim.so" delay={sequencer_delay}
.include "$ROOT/spice/zcd_channel.spice"

* SUPPLIES AND REFERENCES
vdd vdd 0 pwl(0 0 100n {vdd})
vvu vu_src 0 pwl(0 0 100n {0.6 + 0})
rvu vu_src vu 100
vvl vl_src 0 pwl(0 0 100n {0.2 + 0})
rvl vl_src vl 100

* CHIP'S BIAS SINK
* An NMOS mirror with its own reference, as the chip's would be, wide enough to stay
* saturated at the 0.28 V that the pin sits at, at slow. With the channel's IREF
* path open in sleep it pulls the pin down to 0 V, and the wake starts from there.
vsink sink_supply 0 {vdd}
isink sink_supply sink_gate pwl(0 0 100n 10u)
xmsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsink iref sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_iref iref 0 20f

* CLOCK AND CONTROL
* The clock runs in two stretches from the schedule and stops low through the 20 us sleep.
bclk clk_src 0 v = (v(clock_first) + v(clock_second)) * {vdd}
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 150n 0 150.1n {vdd})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 200n 0 200.1n {vdd})
ren en_src en 1k
brefresh refresh_src 0 v = v(refresh_level) * {vdd}
rrefresh refresh_src refresh 1k
bsleep sleep_src 0 v = v(sleep_level) * {vdd}
rsleep sleep_src sleep 1k

* SCHEDULE
* After DONE a ramp with the noise off finds the trip point. Then four sleeps: 1 us with
* the clock running, 20 us with the clock stopped, and two of 10 cycles. Each wake holds
* its input level (+2, -2, +100 and -100 mV) from before W0, and small levels and
* overloads follow; ramps after the first two wakes find the trip point again. REFRESH
* rises in the last sleep, and the window that opens after that wake finds VCAL 1.5 mV
* above INN, so it must apply a down packet. Every
* source moves 1 ns after a rising clock edge. The schedule also holds the clock and the
* evaluation steps of benches/evaluation_steps.inc, both stopped with the clock.
.include "$ROOT/benches/wake_schedule.inc"

* INPUTS
* The draw changes 1.5 ns before each rising clock edge through a 100 ps RC, so its
* steps never coincide with the schedule's. The same draw is in series with INP and
* with VCAL, so it reaches the preamplifier in both phases.
vrandom random_step 0 dc 0 trrandom(2 20n 3.5n {noise_rms} 0)
rrandom random_step random 1k
crandom random 0 0.1p
vnoise_rms noise_rms 0 {noise_rms}
vinn inn_src 0 0
binp inp_src 0 v = v(inn_src) + v(pattern) + v(random) * v(noise_on)
rinp inp_src inp 200
rinn inn_src inn 200
bvcal vcal_src 0 v = v(inn_src) + v(vcal_offset) + v(random) * v(noise_on)
rvcal vcal_src vcal 200

* DEVICE UNDER TEST
xdut inp inn vcal clk iref vu vl rst_n en refresh sleep out done fail busy vdd 0 zcd_channel
cout out 0 20f
cbusy busy 0 20f

.control
set num_threads=1
save time v(vdd) v(clk) v(pattern) v(judge) v(phase) v(sleep) v(out) v(en) v(done) v(fail) v(busy) v(refresh) v(xdut.upf) v(xdut.dnf) i(vdd) v(iref) v(noise_rms) v(xdut.xanalog.vh) v(xdut.xanalog.inp_int) v(xdut.xanalog.inn_int)
* A 1 ns largest step, so that the 20 us with the clock stopped costs few steps. The
* clock's and the evaluation steps' breakpoints hold the step down around every edge.
tran 20p 25105n 0 1n
write wake.raw time v(vdd) v(clk) v(pattern) v(judge) v(phase) v(sleep) v(out) v(en) v(done) v(fail) v(busy) v(refresh) v(xdut.upf) v(xdut.dnf) i(vdd) v(iref) v(noise_rms) v(xdut.xanalog.vh) v(xdut.xanalog.inp_int) v(xdut.xanalog.inn_int)
.endc
.end
