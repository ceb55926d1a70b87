* Bias mirror for the zero-current-detect channel
.subckt zcd_bias pbias nbias vdd vss

* PMOS REFERENCE
* pbias is the IREF pin, 10 uA sunk by the chip. This W 4 L 1 device is the
* unit of every PMOS mirror in the channel. Long L holds the mirrors' output
* resistance up at the small Vsd left at slow.
xmpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit of every PMOS mirror

* NMOS REFERENCE
* Half a unit into the NMOS diode. W 2 lies in another model bin from W 4, so nbias is
* 5.4 to 5.7 uA over the corners rather than 5 uA. The pump's delay line is sized for it.
xmpn nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half unit, as the preamplifier's xmtt2
xmnd nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit of the pump's NMOS mirrors
.ends zcd_bias
