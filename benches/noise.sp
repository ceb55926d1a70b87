zcd preamplifier input-referred noise

* Devices are silent in transient, so the channel's noise is an estimate from this
* .noise run. ngspice runs no .noise under KLU, so the deck selects the sparse solver.
.options sparse

* SUPPLIES
vdd vdd 0 {vdd}
vdd_pre vdd_pre 0 {vdd}

* BIAS
* The bias awake, its IREF switch closed.
iref iref_pin 0 10u
vpower_down power_down 0 0
xbias iref_pin pbias nbias power_down vdd 0 zcd_bias

* INPUTS
vinp src_p 0 dc 0 ac 1
vinn src_n 0 0
xswp inp vdd src_p 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswn inn vdd src_n 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRIM
vvh vh 0 {0.4 + 0}
vvmid vmid 0 {0.4 + 0}

* DEVICE UNDER TEST
xpre inp inn vh vmid pbias outp outn vdd_pre 0 zcd_preamp

* LATCH INPUT LOAD
xlatp vdd outp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlatn vdd outn vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
cw_latp outp 0 8f   $ wire estimate
cw_latn outn 0 8f   $ wire estimate

.control
set num_threads=1

* LOW-FREQUENCY GAIN
ac lin 1 1k 1k
let gainlf = abs(v(outp) - v(outn))
set gainval = $&gainlf

* OUTPUT NOISE
* The output pole is near 0.2 GHz, so the band runs to 10 GHz, where less than 2 % of
* the output noise power is left. Above the pole the gain falls, and inoise_total would
* count the gain loss as noise. The output noise is therefore referred to the input
* through the low-frequency gain, as the latch samples it.
noise v(outp,outn) vinp dec 20 1k 10g 1

* SHARES
* The switches are the bench's own. The load resistors' names follow the netlist, which
* an extracted one renumbers, so measure/noise.py finds them in the totals written here.
let total = onoise_total^2
let switches = onoise_total.m.xswp.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xswn.msky130_fd_pr__nfet_01v8^2
let preamp = sqrt(total - switches)/$gainval*1e6
let inswitch = sqrt(switches)/$gainval*1e6
echo noise_gain = $gainval
echo preamp_noise_uv = $&preamp
echo inswitch_noise_uv = $&inswitch
write noise_totals.raw
.endc
.end
