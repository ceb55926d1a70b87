Clock-to-output delay at 2 mV overdrive, comparator with the trim held at vmid

.param mode = 0
.param trip = 0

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
* mode 1: fine ramp, 0.08 mV a cycle over trip +-2 mV
* mode 2: trip +2 mV and trip -2 mV in turn, steps 1 ns after each rising clock edge
vcoarse coarse 0 pwl(0 -30m 206n -30m 806n 30m 900n 30m)
vfine fine 0 pwl(0 {trip - 2m} 206n {trip - 2m} 1206n {trip + 2m} 1300n {trip + 2m})
vsquare square 0 pulse({trip - 2m} {trip + 2m} 206n 1n 1n 19n 40n)
bpattern pattern 0 v = {mode} < 0.5 ? v(coarse) : ({mode} < 1.5 ? v(fine) : v(square))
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
save time v(vdd) v(clk) v(pattern) v(out)

* COARSE SEARCH
* OUT rises after the first evaluation above the trip point; the trip point is taken
* half a step below that evaluation's input.
tran 100p 900n 0 100p
meas tran tflip when v(out)=0.9 rise=1 from=200n
let eval = 15n + 20n * floor((tflip - 15n) / 20n)
let slope = 60m / 600n
let coarse_trip = -30m + slope * (eval - 206n) - 1m
set coarse = $&coarse_trip
alterparam trip = $coarse
alterparam mode = 1
reset

* FINE SEARCH
tran 100p 1300n 0 100p
meas tran tflip when v(out)=0.9 rise=1 from=200n
let eval = 15n + 20n * floor((tflip - 15n) / 20n)
* Vectors stay with the plot that made them, so the coarse result is carried in a variable.
let fine_trip = $coarse - 2m + 4m / 1000n * (eval - 206n) - 0.04m
let trip_mv = fine_trip * 1000
echo "trip_mv = $&trip_mv"
alterparam trip = $&fine_trip
alterparam mode = 2
reset

* DELAY
* Twelve evaluations of each sign after the input settles, the largest step 20 ps.
tran 20p 700n
write delay.raw time v(vdd) v(clk) v(pattern) v(out)
.endc
.end
