Bias mirror output currents

* SUPPLIES
* The mirror has its own supply, so that its current less IREF is the nbias current.
vdd vdd 0 {vdd}
vdd_bias vdd_bias 0 {vdd}

* DEVICE UNDER TEST
iref pbias 0 10u
xdut pbias nbias vdd_bias 0 zcd_bias

* PMOS UNIT ON PBIAS
* One preamplifier tail unit with its drain 0.8 V below VDD, the tail's headroom at tt.
vtail tail 0 {vdd - 0.8}
xmunit tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS UNIT ON NBIAS
* One of the pump's W 1 L 1 delay-line units with its drain at mid-rail.
vstage stage 0 {vdd/2}
xmpump stage nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save pbias nbias vdd vdd_bias vtail#branch vstage#branch vdd_bias#branch
op
let nbias_ua = -i(vdd_bias)*1e6 - 10
let unit_ua = i(vtail)*1e6
let pump_unit_ua = -i(vstage)*1e6
let pbias_vsg_v = v(vdd_bias) - v(pbias)
let nbias_vgs_v = v(nbias)
echo "nbias_ua = $&nbias_ua"
echo "unit_ua = $&unit_ua"
echo "pump_unit_ua = $&pump_unit_ua"
echo "pbias_vsg_v = $&pbias_vsg_v"
echo "nbias_vgs_v = $&nbias_vgs_v"
.endc
.end
