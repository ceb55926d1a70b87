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
* PUMP_EN and PRESET low, so the preset switches' leakage counts in the drift.
vclk clk_src 0 0
rclk clk_src clk 50
vup up_src 0 0
rup up_src up 50
vdn dn_src 0 0
rdn dn_src dn 50
vpen pump_en_src 0 0
rpen pump_en_src pump_en 50
vpre preset_src 0 0
rpre preset_src preset 50
vpd power_down_src 0 0
rpd power_down_src power_down 50
vin in 0 0

* THREE HELD LEVELS
* Each analog part holds its own Ch on its own trim pair, with the inputs shorted to VCAL.
vshort short 0 0
xhold1 in in in clk iref1 vu vl short preset pump_en power_down power_down up dn up dn out1 vdd 0 zcd_analog
xhold2 in in in clk iref2 vu vl short preset pump_en power_down power_down up dn up dn out2 vdd 0 zcd_analog
xhold3 in in in clk iref3 vu vl short preset pump_en power_down power_down up dn up dn out3 vdd 0 zcd_analog
iiref1 iref1 0 10u
iiref2 iref2 0 10u
iiref3 iref3 0 10u
.ic v(xhold1.vh)=0.25 v(xhold2.vh)=0.4 v(xhold3.vh)=0.55

* TRIM GAIN
* A preamplifier alone, its vh and input swept in DC about a vmid of 0.4 V, gives Gt.
vtrim vtrim 0 {0.4 + 0}
vvmid vmid 0 {0.4 + 0}
vgain_p gain_p 0 0
vgain_n gain_n 0 0
xpreamp4 gain_p gain_n vtrim vmid pbias4 outp4 outn4 vdd 0 zcd_preamp
xbias iref pbias4 nbias power_down vdd 0 zcd_bias

.control
set num_threads=1
dc vtrim 0.2 0.6 0.01
write hold_trim.raw v(vtrim) v(outp4) v(outn4)
dc vgain_p -2m 2m 0.5m
write hold_gain.raw v(gain_p) v(outp4) v(outn4)
save time v(xhold1.vh) v(xhold2.vh) v(xhold3.vh)
tran 1u 1m 0 1u
write hold.raw time v(xhold1.vh) v(xhold2.vh) v(xhold3.vh)
.endc
.end
