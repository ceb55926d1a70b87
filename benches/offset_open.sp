Open-loop offset: comparator with the trim held at vmid, ramp input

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
* Phase 2 is the ramp, 0.4 mV a cycle over +-30 mV.
vpattern pattern 0 pwl(0 -30m 206n -30m 3206n 30m 3300n 30m)
vphase phase 0 pwl(0 0 206n 0 206.001n 2 3206n 2 3206.001n 0)
rinp pattern inp 200
vinn inn_src 0 0
rinn inn_src inn 200
vshort short 0 0

* EVALUATION STEPS
.include "$ROOT/benches/evaluation_steps.inc"

* COMPARATOR
* Ch starts at vmid and no packet is steered, so the trim pair stays balanced.
vsteer steer 0 0
xdut inp inn inn clk iref vu vl short steer steer steer steer out vdd 0 zcd_analog
.ic v(xdut.vh)=0.4
cout out 0 20f

.control
set num_threads=1
save time v(vdd) v(clk) v(pattern) v(inn_src) v(inn) v(out) v(phase)
tran 100p 3300n 0 100p
write offset_open.raw time v(vdd) v(clk) v(pattern) v(inn_src) v(inn) v(out) v(phase)
.endc
.end
