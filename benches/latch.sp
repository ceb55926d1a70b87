StrongARM latch delay, hold and noise

.options sparse  $ KLU breaks .noise

* SUPPLY
vsup vdd 0 {vdd}

* CLOCK
* Reset (high) from 0 to 10 ns, evaluation from 10 to 20 ns, 20 ns period
vclk clksrc 0 pulse({vdd} 0 10n 100p 100p 9.9n 20n)
rclk clksrc clk 50

* INPUTS
* Differential +-5 mV that changes sign in every reset phase, so decisions alternate
vinp srcp 0 pulse({0.25 + 0.0025} {0.25 - 0.0025} 22n 100p 100p 19.9n 40n)
vinn srcn 0 pulse({0.25 - 0.0025} {0.25 + 0.0025} 22n 100p 100p 19.9n 40n)
rinp srcp inp 9k
rinn srcn inn 9k
cinp inp 0 30f
cinn inn 0 30f

* POWER-DOWN
* Raised in the reset phase after the decision at 70 ns and held for five cycles, while
* CLK runs and the inputs keep changing sign, then released in the reset phase at 180 ns.
vpd power_down 0 pwl(0 0 82n 0 82.1n {vdd} 182n {vdd} 182.1n 0)

* DEVICE UNDER TEST
xdut inp inn clk power_down out vdd 0 zcd_latch
cout out 0 20f

* NOISE SET-UP
* The input pair of the cell (pfet_01v8 W 16 L 0.15) is copied here at its evaluation
* operating point, since a latch has no static one. Source and drain voltages are set
* from the transient at mid-integration, and the output is the pair's differential
* drain current through a noiseless transresistance.
vnp nzp 0 dc {0.25 + 0} ac 1
vnn nzn 0 dc {0.25 + 0}
vntail nztail 0 dc 1.3
vnxp nzxp 0 dc 0.5
vnxn nzxn 0 dc 0.5
xmnp nzdp nzp nztail vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmnn nzdn nzn nztail vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
vsensep nzdp nzxp 0
vsensen nzdn nzxn 0
hdiff nzout 0 poly(2) vsensep vsensen 0 1 -1
rnzout nzout 0 1meg

.control
set num_threads=1
save v(vdd) v(clk) v(power_down) v(out) v(inp) v(inn) v(srcp) v(srcn) v(xdut.sp) v(xdut.sn) v(xdut.xp) v(xdut.xn) v(xdut.clkd) v(xdut.tail)
tran 5p 200n

let clk_rel = v(clk)/v(vdd)
let out_rel = v(out)/v(vdd)
let clkd_rel = v(xdut.clkd)/v(vdd)
let scm = (v(xdut.sp) + v(xdut.sn))/2
let xcm = (v(xdut.xp) + v(xdut.xn))/2
let tail = v(xdut.tail)

* delay, falling decision at 30 ns and rising at 50 ns
meas tran tclk_f when clk_rel=0.5 fall=2
meas tran tout_f when out_rel=0.5 fall=1 td=30n
meas tran tclk_r when clk_rel=0.5 fall=3
meas tran tout_r when out_rel=0.5 rise=1 td=50n
let delay_fall_ns = (tout_f - tclk_f)*1e9
let delay_rise_ns = (tout_r - tclk_r)*1e9

* hold through the following reset phase
meas tran out_max_low max out_rel from=36n to=50n
meas tran out_min_high min out_rel from=56n to=70n
let out_held = (out_max_low lt 0.5) and (out_min_high gt 0.5)

* kickback on the inputs
let kick = (v(inp) + v(inn) - v(srcp) - v(srcn))/2
let kick_diff = v(inp) - v(inn) - v(srcp) + v(srcn)
meas tran kick_peak max kick from=50n to=60n
meas tran kick_end find kick_diff at=69.9n
let kick_peak_mv = kick_peak*1e3
let kick_end_uv = abs(kick_end)*1e6

* integration window, tail on to the output common mode at 0.4 V, and the pair's
* bias at its middle
meas tran tint_start when clkd_rel=0.5 fall=3
meas tran tint_end when scm=0.4 rise=1 td=50n
let tmid = (tint_start + tint_end)/2
meas tran tail_mid find tail at=tmid
meas tran x_mid find xcm at=tmid
let tint_ps = (tint_end - tint_start)*1e12

* OUT held low through the five evaluation edges from 90 ns to 170 ns, of which those
* at 90, 130 and 170 ns would have raised it
meas tran out_max_asleep max out_rel from=82n to=190n
let out_held_asleep = out_max_asleep lt 0.5

echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "out_held = $&out_held"
echo "out_held_asleep = $&out_held_asleep"
echo "kick_peak_mv = $&kick_peak_mv"
echo "kick_end_uv = $&kick_end_uv"
echo "tint_ps = $&tint_ps"
set tint = $&tint_ps

* noise of the pair over the integration window
* latch_noise_uv is an estimate from .noise: the pair's input-referred density at 1 GHz,
* above its flicker corner, over the noise bandwidth 1/(2 tint) of an integrator.
delete all
alter vntail dc = $&tail_mid
alter vnxp dc = $&x_mid
alter vnxn dc = $&x_mid
noise v(nzout) vnp dec 10 1meg 10g
setplot noise1
let vn_spot = inoise_spectrum[30]
let latch_noise_uv = vn_spot*sqrt(1/(2*$tint*1e-12))*1e6
let vn_spot_nv = vn_spot*1e9
echo "vn_spot_nv = $&vn_spot_nv"
echo "latch_noise_uv = $&latch_noise_uv"
.endc
.end
