Trim range: whole channel with the sequencer, from power-up with Ch at 0 V, against an offset VCAL

* measure/trim_range.py sets these two for every target of its search.
.param vcal_offset = 22m
.param ramp_center = 22m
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
* No refresh is requested.
vrefresh refresh_src 0 0
rrefresh refresh_src refresh 1k
vsleep sleep_src 0 0
rsleep sleep_src sleep 1k

* CALIBRATION REFERENCE AND RAMP
* The ramp (phase 2) runs 0.1 mV a cycle over +-1.5 mV around the target, with the noise
* off. A calibration whose residual exceeds the specification's 1.5 mV finds no trip point
* on it, and that target counts as missed. As in the calibrate bench, the noise stops and
* the ramp starts from the third rising clock edge after DONE (or FAIL)
* (benches/pattern_start.inc), and the run stops after the ramp.
.include "$ROOT/benches/pattern_start.inc"
bpattern pattern 0 v = pwl(v(now) - v(start), -1000, {ramp_center - 1.5m}, 0.041, {ramp_center - 1.5m},
+ 0.641, {ramp_center + 1.5m}, 1000, {ramp_center + 1.5m})
bphase phase 0 v = pwl(v(now) - v(start), -1000, 0, 0.041, 0, 0.041001, 2, 0.641, 2, 0.641001, 0, 1000, 0)
bnoise_on noise_on 0 v = pwl(v(now) - v(start), -1000, 1, 0.001, 1, 0.001001, 0, 1000, 0)
bfinish finish 0 v = pwl(v(now) - v(start), -1000, 0, 0.645, 0, 0.646, 1, 1000, 1)
* A calibration that ends in FAIL has missed its target, so the run stops there.
bstop stop 0 v = max(v(finish), v(fail) / max(v(vdd), 0.5))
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
bvcal vcal_src 0 v = v(inn_src) + {vcal_offset} + v(random) * v(noise_on)
rvcal vcal_src vcal 200

* EVALUATION STEPS
.include "$ROOT/benches/evaluation_steps.inc"

* DEVICE UNDER TEST
xdut inp inn vcal clk iref vu vl rst_n en refresh sleep out done fail busy vdd 0 zcd_channel
cout out 0 20f
cbusy busy 0 20f

.control
set num_threads=1
save time v(vdd) v(clk) v(pattern) v(inn_src) v(inn) v(out) v(en) v(done) v(fail) v(phase) v(xdut.xanalog.vh) v(xdut.xanalog.inp_int) v(xdut.xanalog.inn_int) v(noise_rms) v(random) v(stop)
stop when v(stop) > 0.5
tran 100p 5000n 0 100p
write trim_range.raw time v(vdd) v(clk) v(pattern) v(inn_src) v(inn) v(out) v(en) v(done) v(fail) v(phase) v(xdut.xanalog.vh) v(xdut.xanalog.inp_int) v(xdut.xanalog.inn_int) v(noise_rms) v(random)
.endc
.end
