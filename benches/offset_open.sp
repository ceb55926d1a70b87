Open-loop offset: comparator with the trim held at vmid, coarse and then fine ramp input

.param mode = 0
.param center = 0

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
iiref iref 0 10u
vvu vu_src 0 {0.6 + 0}
rvu vu_src vu 100
vvl vl_src 0 {0.2 + 0}
rvl vl_src vl 100

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clk_src clk 50

* INPUT
* mode 0: coarse ramp, 2 mV a cycle over +-30 mV, finds the trip point within one step
* mode 1: fine ramp (phase 2), 0.1 mV a cycle over the coarse trip point +-1.2 mV, which
* the coarse search leaves within 1 mV of the trip point
vcoarse coarse 0 pwl(0 -30m 206n -30m 806n 30m 900n 30m)
vfine fine 0 pwl(0 {center - 1.2m} 206n {center - 1.2m} 686n {center + 1.2m} 780n {center + 1.2m})
bpattern pattern 0 v = {mode} < 0.5 ? v(coarse) : v(fine)
vphase phase 0 pwl(0 0 206n 0 206.001n 2 686n 2 686.001n 0)
rinp pattern inp 200
vinn inn_src 0 0
rinn inn_src inn 200
vshort short 0 0

* EVALUATION STEPS
.include "$ROOT/benches/evaluation_steps.inc"

* COMPARATOR
* Ch starts at vmid and no packet is steered, so the trim pair stays balanced. PUMP_EN
* and PRESET are low, so the pulse line rests as it does in detection after DONE.
vsteer steer 0 0
xdut inp inn inn clk iref vu vl short steer steer steer steer steer steer steer steer out vdd 0 zcd_analog
.ic v(xdut.vh)=0.4
cout out 0 20f

.control
set num_threads=1
save time v(vdd) v(clk) v(pattern) v(inn_src) v(inn) v(out) v(phase)

* COARSE SEARCH
* OUT rises after the first evaluation above the trip point; the trip point is taken
* half a step below that evaluation's input.
tran 100p 900n 0 100p
meas tran tflip when v(out)=0.9 rise=1 from=200n
let eval = 15n + 20n * floor((tflip - 15n) / 20n)
let slope = 60m / 600n
let coarse_trip = -30m + slope * (eval - 206n) - 1m
alterparam center = $&coarse_trip
alterparam mode = 1
reset

* FINE SEARCH
* A mismatch sample keeps its mismatch across alterparam and reset.
tran 100p 780n 0 100p
write offset_open.raw time v(vdd) v(clk) v(pattern) v(inn_src) v(inn) v(out) v(phase)
.endc
.end
