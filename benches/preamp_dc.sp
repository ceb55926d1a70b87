zcd preamplifier transfer, trim and recovery

* SUPPLIES
* The preamplifier has its own supply source so that its current is read alone.
vdd vdd 0 {vdd}
vdd_pre vdd_pre 0 {vdd}

* BIAS
* The PMOS reference of zcd_bias, as a kit device, so that the drawn preamplifier is the
* only cell in the deck and its row is judged on its own layout.
iref pbias 0 10u
xmpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUTS
* The isolation switches of the channel give the inputs their source impedance.
* The input steps hold +100 mV and -100 mV for 10 ns each, then land 2 mV on the other side.
vinp src_p 0 dc 0 pwl(0 0.1 10n 0.1 10.2n -0.002 25n -0.002 25.2n -0.1 35n -0.1 35.2n 0.002)
vinn src_n 0 0
xswp inp vdd src_p 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswn inn vdd src_n 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRIM
* vh takes one 10 mV step at 50 ns, a little more than the largest packet.
vvh vh 0 dc {0.4 + 0} pwl(0 0.4 50n 0.4 50.2n 0.41)
vvmid vmid 0 {0.4 + 0}

* DEVICE UNDER TEST
xpre inp inn vh vmid pbias outp outn vdd_pre 0 zcd_preamp

* LATCH INPUT LOAD
* Gate of the latch input device and its wiring, about 30 fF a side.
xlatp vdd outp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlatn vdd outn vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
cw_latp outp 0 8f   $ wire estimate
cw_latn outn 0 8f   $ wire estimate

.control
set num_threads=1
save outp outn vdd_pre vdd_pre#branch xpre.tail xpre.trim

* OPERATING POINT
op
let cm = (v(outp) + v(outn))/2
let idd = -i(vdd_pre)*1e6
let tailv = v(vdd_pre) - v(xpre.tail)
let trimv = v(vdd_pre) - v(xpre.trim)
echo out_cm_v = $&cm
echo i_uA = $&idd
echo tail_headroom_v = $&tailv
echo trim_headroom_v = $&trimv

* SMALL-SIGNAL GAIN AND TRIM GAIN
dc vinp -0.01 0.01 0.001
let dout = v(outp) - v(outn)
let slope = deriv(dout)
meas dc gain find slope at=0
set gainval = $&gain
dc vvh 0.39 0.41 0.001
let dout = v(outp) - v(outn)
let slope = deriv(dout)
meas dc trimgain find slope at=0.4
let gtrim = trimgain/$gainval
echo gt = $&gtrim

* TRIM OFFSETS
* offset_mv is the input that nulls the output at vh = vmid. Each trim figure is the null
* input at its vh less offset_mv, so it is negative where vh is above vmid.
dc vinp -0.06 0.06 0.00025
let dout = v(outp) - v(outn)
meas dc null_mid when dout=0
let offset = null_mid*1000
echo offset_mv = $&offset
set offsetval = $&offset

alter vvh dc = 0.52
dc vinp -0.06 0.06 0.00025
let dout = v(outp) - v(outn)
meas dc null_up when dout=0
let trim = null_up*1000 - $offsetval
echo trim_up_mv = $&trim

alter vvh dc = 0.28
dc vinp -0.06 0.06 0.00025
let dout = v(outp) - v(outn)
meas dc null_down when dout=0
let trim = null_down*1000 - $offsetval
echo trim_down_mv = $&trim

alter vvh dc = 0.6
dc vinp -0.06 0.06 0.00025
let dout = v(outp) - v(outn)
meas dc null_max when dout=0
let trim = null_max*1000 - $offsetval
echo trim_max_mv = $&trim
op
let trimv = v(vdd_pre) - v(xpre.trim)
echo trim_headroom_max_v = $&trimv

alter vvh dc = 0.2
dc vinp -0.06 0.06 0.00025
let dout = v(outp) - v(outn)
meas dc null_min when dout=0
let trim = null_min*1000 - $offsetval
echo trim_min_mv = $&trim
alter vvh dc = 0.4

* OVERLOAD RECOVERY AND TRIM SETTLING
* Each window starts at the middle of its step. Recovery ends when the output stays within
* 10 % of its final value, trim settling when it stays within 1 % of the step.
tran 10p 70n
linearize outp outn
let dout = v(outp) - v(outn)
let dt = time[1] - time[0]
compose starts values 10.1n 35.1n 50.1n
compose ends values 24.9n 49.9n 69.9n
let settle = vector(3)
let k = 0
while k < 3
  let first = floor(starts[k]/dt + 0.5)
  let index = floor(ends[k]/dt + 0.5)
  let final = dout[index]
  let band = 0.1*abs(final)
  if k > 1
    let band = 0.01*abs(final - dout[first])
  end
  while index > first
    if abs(dout[index] - final) > band
      break
    end
    let index = index - 1
  end
  let settle[k] = (time[index] - starts[k])*1e9
  let k = k + 1
end
let recover = settle[0]
if settle[1] > recover
  let recover = settle[1]
end
let trimsettle = settle[2]
echo recover_ns = $&recover
echo trim_settle_ns = $&trimsettle
.endc
.end
