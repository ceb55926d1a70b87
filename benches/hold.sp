Held-trim drift: pump idle, clock stopped, Ch at three levels

* ngspice's default gmin of 1 pS across every junction leaks more than the
* devices do at this node, so it is lowered for the hold runs.
.options gmin=1e-15

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
iiref iref 0 10u
vvu vu_src 0 {0.6 + 0}
rvu vu_src vu 100
vvl vl_src 0 {0.2 + 0}
rvl vl_src vl 100

* STOPPED CLOCK AND IDLE PUMP
vclk clk_src 0 0
rclk clk_src clk 50
vup up_src 0 0
rup up_src up 50
vdn dn_src 0 0
rdn dn_src dn 50
vin in 0 0

* THREE HELD LEVELS
* Each pump holds its own Ch and drives its own trim pair, as in the channel.
xpump1 clk up dn up dn vu vl iref nbias vh1 vmid1 vdd 0 zcd_pump
xpreamp1 in in vh1 vmid1 iref outp1 outn1 vdd 0 zcd_preamp
xpump2 clk up dn up dn vu vl iref nbias vh2 vmid2 vdd 0 zcd_pump
xpreamp2 in in vh2 vmid2 iref outp2 outn2 vdd 0 zcd_preamp
xpump3 clk up dn up dn vu vl iref nbias vh3 vmid3 vdd 0 zcd_pump
xpreamp3 in in vh3 vmid3 iref outp3 outn3 vdd 0 zcd_preamp
xbias iref nbias vdd 0 zcd_bias
cw_vh1 vh1 0 5f  $ route estimate, pump to the trim gate, as in zcd_channel
cw_vh2 vh2 0 5f  $ route estimate
cw_vh3 vh3 0 5f  $ route estimate
.ic v(vh1)=0.25 v(vh2)=0.4 v(vh3)=0.55

* TRIM GAIN
* A fourth preamplifier, its vh and input swept in DC, gives Gt at this corner.
vtrim vtrim 0 {0.4 + 0}
vgain_p gain_p 0 0
vgain_n gain_n 0 0
xpreamp4 gain_p gain_n vtrim vmid1 iref outp4 outn4 vdd 0 zcd_preamp

.control
set num_threads=1
dc vtrim 0.2 0.6 0.01
write hold_trim.raw v(vtrim) v(outp4) v(outn4)
dc vgain_p -2m 2m 0.5m
write hold_gain.raw v(gain_p) v(outp4) v(outn4)
save time v(vh1) v(vh2) v(vh3)
tran 1u 1m 0 1u
write hold.raw time v(vh1) v(vh2) v(vh3)
.endc
.end
