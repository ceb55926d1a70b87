* Preamplifier for the zero-current-detect channel
.subckt zcd_preamp inp inn vh vmid pbias outp outn vdd vss

* MAIN TAIL
* Four copies of the W 4 L 1 bias unit, 40 uA.
xmt1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bias unit, 10 uA
xmt2 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bias unit, 10 uA
xmt3 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bias unit, 10 uA
xmt4 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bias unit, 10 uA

* MAIN PAIR
* Four W 20 L 0.5 fingers a side hold 20 uA in moderate inversion, with gm/Id of 16.5/V
* at tt and 20/V at slow. Wider fingers add capacitance and little gm. |Vth| is near 1 V
* at this length, so the pair has its own n-well tied to the tail, which leaves the tail
* 0.5 V at slow. The drains cross, so outp - outn follows inp - inn.
xmp1 outn inp tail tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ main finger, 5 uA
xmp2 outn inp tail tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ main finger, 5 uA
xmp3 outn inp tail tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ main finger, 5 uA
xmp4 outn inp tail tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ main finger, 5 uA
xmn1 outp inn tail tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ main finger, 5 uA
xmn2 outp inn tail tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ main finger, 5 uA
xmn3 outp inn tail tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ main finger, 5 uA
xmn4 outp inn tail tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ main finger, 5 uA

* TRIM TAIL
* One unit and a half unit, 15 uA.
xmtt1 trim pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bias unit, 10 uA
xmtt2 trim pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half unit, 5 uA

* TRIM PAIR
* LVT in its own n-well tied to its source. The source sits about 0.8 V above the lower
* gate at slow, which leaves the trim tail 0.4 V at vh = 0.6 V. W 3.5 L 0.5 a side sets
* gm_trim / gm_main near 0.2 at 7.5 uA. vh drives outn, so raising vh raises outp - outn.
xmh1 outn vh trim trim sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.5 ad=0.51 as=0.51 pd=4.08 ps=4.08  $ trim finger, sets Gt
xmh2 outn vh trim trim sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.5 ad=0.51 as=0.51 pd=4.08 ps=4.08  $ trim finger, sets Gt
xmm1 outp vmid trim trim sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.5 ad=0.51 as=0.51 pd=4.08 ps=4.08  $ trim finger, sets Gt
xmm2 outp vmid trim trim sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.5 ad=0.51 as=0.51 pd=4.08 ps=4.08  $ trim finger, sets Gt

* LOADS
* 9.0 kOhm a side at 27.5 uA puts the outputs near 0.25 V.
xrp outp vss vss sky130_fd_pr__res_high_po w=1.41 l=38  $ 9.0 kOhm load
xrn outn vss vss sky130_fd_pr__res_high_po w=1.41 l=38  $ 9.0 kOhm load
.ends zcd_preamp
