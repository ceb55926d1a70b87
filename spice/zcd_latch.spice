* StrongARM latch with NOR hold latch for the zero-current-detect channel
.subckt zcd_latch inp inn clk power_down out vdd vss

* CLOCK BUFFER
* The first stage is a NOR with POWER_DOWN, which holds the latch in its reset phase,
* tail off and OUT held, while the channel sleeps. POWER_DOWN changes only while CLK
* is high, when clkb is low either way, so the gate never cuts an evaluation.
xmck0p ckpd power_down vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair, twice the inverter's pfet
xmck1p clkb clk ckpd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair, next to clkb so that ckpd rests at VDD and only clkb moves when CLK falls
xmck1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as the inverter it replaces
xmck0n clkb power_down vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ holds clkb low in power-down
xmck2p clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives the tail and four reset gates
xmck2n clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fast fall of clkd starts the evaluation

* TAIL
xmtail tail clkd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ on while CLK is low

* INPUT PAIR
* Each side is one instance so that it draws its own mismatch.
xminp xn inp tail vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ wide for noise and offset
xminn xp inn tail vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ matches xminp

* PAIR DUMMIES
* The end fingers of the pair's diffusion, held off with the gate on VDD. Their source
* and drain are both on tail but the gate is not, so LVS keeps them as devices.
xmdum1 tail vdd tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one pair finger, beside xminp
xmdum2 tail vdd tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one pair finger, beside xminp

* REGENERATION
xmcpp sp sn xp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ regeneration gain, small load on sp
xmcpn sn sp xn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches xmcpp
xmcnp sp sn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the losing side low
xmcnn sn sp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches xmcnp

* RESET
* The pair drains are cleared as well, so no charge is left from the last decision.
xmrsp sp clkd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ clears 2 fF well within 10 ns
xmrsn sn clkd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ matches xmrsp
xmrxp xp clkd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pair drains carry the wide pair's capacitance
xmrxn xn clkd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches xmrxp

* NOR HOLD LATCH
* q = nor(sn, qb), qb = nor(sp, q). Both inputs low in reset, so the decision holds.
xmq1p q1 sn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair, twice the single pfet
xmq2p q qb q1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair
xmq1n q sn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parallel pull-down, near minimum
xmq2n q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parallel pull-down
xmb1p qb1 sp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror of xmq1p
xmb2p qb q qb1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror of xmq2p
xmb1n qb sp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ mirror of xmq1n
xmb2n qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ mirror of xmq2n

* OUTPUT BUFFER
xmop out qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 20 fF pin plus the sequencer input
xmon out qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half the pfet for a mid-rail trip
xmdp qd q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ dummy, loads q as out loads qb
xmdn qd q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as xmon
.ends zcd_latch
