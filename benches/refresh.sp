Background refresh: whole channel with the sequencer, VCAL stepped after calibration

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
iiref iref 0 pwl(0 0 100n 10u)

* CLOCK AND CONTROL
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 150n 0 150.1n {vdd})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 200n 0 200.1n {vdd})
ren en_src en 1k

* SCHEDULE
* Calibration against VCAL = INN from power-up, which the preset brings near the balance of
* the drawn part. Then VCAL steps to +2.5 mV and later to -2.5 mV. After
* each step, windows of 6 cycles every 10 cycles alternate with 4 evaluations of the input
* at levels relative to VCAL (judge high), and a ramp with the noise off (phases 2 and 4)
* finds the trip point. Every source moves 1 ns after a rising clock edge.
.include "$ROOT/benches/refresh_schedule.inc"
brefresh refresh_src 0 v = v(refresh_level) * v(vdd)
rrefresh refresh_src refresh 1k
vsleep sleep_src 0 0
rsleep sleep_src sleep 1k

* INPUTS
* The draw changes 1.5 ns before each rising clock edge through a 100 ps RC, so its
* steps never coincide with the schedule's. The same draw is in series with INP and
* with VCAL, so it reaches the preamplifier in both phases.
vrandom random_step 0 dc 0 trrandom(2 20n 3.5n {noise_rms} 0)
rrandom random_step random 1k
crandom random 0 0.1p
vnoise_rms noise_rms 0 {noise_rms}
vinn inn_src 0 0
binp inp_src 0 v = v(inn_src) + v(vcal_offset) + v(pattern) + v(random) * v(noise_on)
rinp inp_src inp 200
rinn inn_src inn 200
bvcal vcal_src 0 v = v(inn_src) + v(vcal_offset) + v(random) * v(noise_on)
rvcal vcal_src vcal 200

* EVALUATION STEPS
.include "$ROOT/benches/evaluation_steps.inc"

* DEVICE UNDER TEST
xdut inp inn vcal clk iref vu vl rst_n en refresh sleep out done fail busy vdd 0 zcd_channel
cout out 0 20f
cbusy busy 0 20f

.control
set num_threads=1
save time v(vdd) v(clk) v(pattern) v(vcal_offset) v(judge) v(phase) v(refresh) v(out) v(en) v(done) v(fail) v(busy) v(xdut.upf) v(xdut.dnf) v(xdut.xanalog.vh) v(noise_rms)
* A 100 ps largest step, as in the calibrate bench. The run ends with the schedule
* (refresh_stop in refresh_schedule.inc).
tran 20p 13285n 0 100p
write refresh.raw time v(vdd) v(clk) v(pattern) v(vcal_offset) v(judge) v(phase) v(refresh) v(out) v(en) v(done) v(fail) v(busy) v(xdut.upf) v(xdut.dnf) v(xdut.xanalog.vh) v(noise_rms)
.endc
.end
