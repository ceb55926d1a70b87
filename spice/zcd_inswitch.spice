* Input isolation and shorting switches for the zero-current-detect channel
.subckt zcd_inswitch inp inn vcal short inp_int inn_int vdd vss

* SHORT INVERTERS
* shortb opens the isolation switch one gate ahead of shortd closing the shorting switch.
xmi1p shortb short vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ twice the nfet for a mid-rail trip
xmi1n shortb short vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, two gate loads
xmi2p shortd shortb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ twice the nfet for a mid-rail trip
xmi2n shortd shortb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, one gate load

* SWITCHES
xmiso inp shortb inp_int vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 800 ohm into 20 fF, settled in 0.5 ns
xmsht inp_int shortd vcal vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same size as the isolation switch
xmdum inn vdd inn_int vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ always on, matches the isolation switch

* Held off, so that inn_int carries the same junction and overlap as the shorting
* switch puts on inp_int, and both inputs leak alike to vcal.
xmoff inn_int vss vcal vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches the shorting switch

.ends zcd_inswitch
