Calibrate and detect: whole channel with the sequencer from Ch = 0 V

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
* No refresh is requested.
vrefresh refresh_src 0 0
rrefresh refresh_src refresh 1k

* INPUT PATTERN
* Steps land 1 ns after a rising clock edge, so each is 9 ns old at the next evaluation.
* Calibration runs first, then the pattern (phase 1), then a ramp with the noise off (phase 2).
vpattern pattern 0 pwl(0 0 4206n 0
+ 4207n 2m 4266n 2m 4267n -2m 4326n -2m 4327n 5m 4386n 5m 4387n -5m 4446n -5m
+ 4447n 10m 4506n 10m 4507n -10m 4566n -10m 4567n 20m 4626n 20m 4627n -20m 4686n -20m
+ 4687n 50m 4746n 50m 4747n -50m 4806n -50m 4807n 100m 4866n 100m 4867n -100m 4926n -100m
+ 4927n 2m 4986n 2m 4987n -2m 5046n -2m 5047n -2.5m 5086n -2.5m 7086n 2.5m 7100n 2.5m)
vphase phase 0 pwl(0 0 4200n 0 4200.001n 1 5046n 1 5046.001n 0 5086n 0 5086.001n 2 7086n 2 7086.001n 0)
vnoise_on noise_on 0 pwl(0 1 5046n 1 5046.001n 0)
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
xdut inp inn vcal clk iref vu vl rst_n en refresh out done fail busy vdd 0 zcd_channel
cout out 0 20f
cbusy busy 0 20f

.control
set num_threads=1
save time v(vdd) v(clk) v(pattern) v(inn_src) v(inn) v(out) v(en) v(done) v(fail) v(phase) i(vdd) v(xdut.xanalog.vh) v(xdut.xanalog.inp_int) v(xdut.xanalog.inn_int) v(noise_rms) v(random)
* A 100 ps largest step keeps the packet steps within 3 % of the pump bench's 5 ps ones,
* and the evaluation steps hold the latch's integration.
tran 20p 7100n 0 100p
write calibrate.raw time v(vdd) v(clk) v(pattern) v(inn_src) v(inn) v(out) v(en) v(done) v(fail) v(phase) i(vdd) v(xdut.xanalog.vh) v(xdut.xanalog.inp_int) v(xdut.xanalog.inn_int) v(noise_rms) v(random)
.endc
.end
