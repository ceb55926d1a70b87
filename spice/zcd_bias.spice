* Bias mirror for the zero-current-detect channel
.subckt zcd_bias iref pbias nbias power_down vdd vss

* PMOS REFERENCE
* 10 uA sunk by the chip at the IREF pin. This W 4 L 1 device is the unit of every
* PMOS mirror in the channel. Long L holds the mirrors' output resistance up at the
* small Vsd left at slow.
xmpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit of every PMOS mirror

* POWER-DOWN
* The IREF switch opens and pbias is pulled to VDD, which turns off every PMOS mirror and
* with them the NMOS reference. The chip's sink then pulls the pin down to its own floor,
* so at wake-up the pin and xc_wake share their charge with pbias and land it near its
* working level from below VDD. The pull-up is weak, so the tails stop over a few ns,
* after the pump's vmid hold switch has opened at the same clock edge.
xmen enable power_down vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xmep enable power_down vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum with mid-rail trip
xmsw iref enable pbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ IREF switch, about 20 mV at 10 uA at slow
xmpu pbias enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pbias pull-up, minimum so that the tails stop slowly
xc_wake iref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=14.4  $ about 0.29 pF, near the gates on pbias, drawn narrow to fit beside the mirror

* NMOS REFERENCE
* Half a unit into the NMOS diode. W 2 lies in another model bin from W 4, so nbias is
* 5.4 to 5.7 uA over the corners rather than 5 uA. The pump's delay line is sized for it.
xmpn nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half unit, as the preamplifier's xmtt2
xmnd nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit of the pump's NMOS mirrors
.ends zcd_bias
