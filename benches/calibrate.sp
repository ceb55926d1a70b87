Calibrate and detect: whole channel with the sequencer, from power-up with Ch at 0 V

* Noise stands in for the devices' own, which are silent in transient. Its rms value
* is an estimate from .noise (benches/noise.sp, preamplifier and latch together, the
* largest of the three corners), drawn once a cycle from the run's seed.
.param noise_rms = 0.33m
* The model bench sets stop_after_done = 1: it compares only the cycles to DONE.
.param stop_after_done = 0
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
* No refresh is requested.
vrefresh refresh_src 0 0
rrefresh refresh_src refresh 1k
vsleep sleep_src 0 0
rsleep sleep_src sleep 1k

* INPUT PATTERN
* The pattern (phase 1) and then a ramp with the noise off (phase 2) start at the third
* rising clock edge after DONE (or FAIL) (benches/pattern_start.inc), so the run ends soon
* after a short calibration. Steps land 1 ns after a rising clock edge, so each is 9 ns old
* at the next evaluation. The ramp runs 0.1 mV a cycle over +-1.6 mV, just beyond the
* specification's residual, so the trip point is found to 0.1 mV.
.include "$ROOT/benches/pattern_start.inc"
bpattern pattern 0 v = pwl(v(now) - v(start), -1000, 0,
+ 0, 0, 0.001, 0, 0.002, 2m, 0.061, 2m, 0.062, -2m, 0.121, -2m, 0.122, 5m, 0.181, 5m,
+ 0.182, -5m, 0.241, -5m, 0.242, 10m, 0.301, 10m, 0.302, -10m, 0.361, -10m, 0.362, 20m,
+ 0.421, 20m, 0.422, -20m, 0.481, -20m, 0.482, 50m, 0.541, 50m, 0.542, -50m, 0.601, -50m,
+ 0.602, 100m, 0.661, 100m, 0.662, -100m, 0.721, -100m, 0.722, 2m, 0.781, 2m, 0.782, -2m,
+ 0.841, -2m, 0.842, -1.6m, 0.881, -1.6m, 1.521, 1.6m, 1000, 1.6m)
bphase phase 0 v = pwl(v(now) - v(start), -1000, 0, -0.005, 0, -0.004999, 1, 0.841, 1,
+ 0.841001, 0, 0.881, 0, 0.881001, 2, 1.521, 2, 1.521001, 0, 1000, 0)
bnoise_on noise_on 0 v = pwl(v(now) - v(start), -1000, 1, 0.841, 1, 0.841001, 0, 1000, 0)
bfinish finish 0 v = pwl(v(now) - v(start), -1000, 0, 1.525, 0, 1.526, 1, 1000, 1)
bstop stop 0 v = {stop_after_done} > 0.5 ? v(phase) : v(finish)
* The draw changes 1.5 ns before each rising clock edge through a 100 ps RC, so its
* steps never coincide with the pattern's corners (ngspice stalls where they do).
* The same draw is in series with INP and with VCAL, so it reaches the preamplifier
* in both phases.
vrandom random_step 0 dc 0 trrandom(2 20n 3.5n {noise_rms} 0)
rrandom random_step random 1k
crandom random 0 0.1p
vnoise_rms noise_rms 0 {noise_rms}
vinn inn_src 0 0
binp inp_src 0 v = v(pattern) + v(random) * v(noise_on)
rinp inp_src inp 200
rinn inn_src inn 200
bvcal vcal_src 0 v = v(inn_src) + v(random) * v(noise_on)
rvcal vcal_src vcal 200

* EVALUATION STEPS
.include "$ROOT/benches/evaluation_steps.inc"

* DEVICE UNDER TEST
* VCAL follows INN as in use.
xdut inp inn vcal clk iref vu vl rst_n en refresh sleep out done fail busy vdd 0 zcd_channel
cout out 0 20f
cbusy busy 0 20f

.control
set num_threads=1
save time v(vdd) v(clk) v(pattern) v(inn_src) v(inn) v(out) v(en) v(done) v(fail) v(phase) i(vdd) v(xdut.xanalog.vh) v(xdut.xanalog.inp_int) v(xdut.xanalog.inn_int) v(noise_rms) v(random) v(stop)
* A 100 ps largest step keeps the packet steps within 3 % of the pump bench's 5 ps ones,
* and the evaluation steps hold the latch's integration. The run stops once the ramp
* ends (or, with stop_after_done, once the pattern starts); a calibration that reaches FAIL
* at 200 cycles still ends before 6300 ns.
stop when v(stop) > 0.5
tran 20p 6300n 0 100p
write calibrate.raw time v(vdd) v(clk) v(pattern) v(inn_src) v(inn) v(out) v(en) v(done) v(fail) v(phase) i(vdd) v(xdut.xanalog.vh) v(xdut.xanalog.inp_int) v(xdut.xanalog.inn_int) v(noise_rms) v(random)
.endc
.end
