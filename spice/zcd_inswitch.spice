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

* WIRE LOADS
cw_inp_int inp_int vss 3f  $ wire estimate
cw_inn_int inn_int vss 3f  $ wire estimate
cw_shortb shortb vss 2f  $ wire estimate
cw_shortd shortd vss 2f  $ wire estimate
.ends zcd_inswitch
