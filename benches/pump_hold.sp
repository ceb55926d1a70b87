Pump hold leakage with the clock stopped

* SUPPLY
vsup vdd 0 {vdd}

* BIAS
* The devices of zcd_bias written out, as in the pump bench, so that the drawn pump is the
* only cell in the deck
iref pbias 0 10u
xmpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpn nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnd nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RAILS
vvu vusrc 0 {0.6 + 0}
rvu vusrc vu 100
vvl vlsrc 0 {0.2 + 0}
rvl vlsrc vl 100

* CLOCK, STEERING, PUMP_EN, PRESET AND HOLD_MID STOPPED LOW
* The preset switches' leakage counts with the packet switches'.
vclk clksrc 0 0
rclk clksrc clk 50
vup upsrc 0 0
rup upsrc up 50
vdn dnsrc 0 0
rdn dnsrc dn 50
vpen pensrc 0 0
rpen pensrc pump_en 50
vpre presrc 0 0
rpre presrc preset 50
vhold holdsrc 0 0
rhold holdsrc hold_mid 50

* DEVICES UNDER TEST
* Three copies hold vh at VL, vmid and VU. The fourth sits at vmid with
* 100 pA forced in, so its extra slope gives the real hold capacitance at
* the corner.
xlow clk pump_en preset hold_mid up dn up dn vu vl pbias nbias vhl vmidl vdd 0 zcd_pump
xmid clk pump_en preset hold_mid up dn up dn vu vl pbias nbias vhm vmidm vdd 0 zcd_pump
xhigh clk pump_en preset hold_mid up dn up dn vu vl pbias nbias vhh vmidh vdd 0 zcd_pump
xcal clk pump_en preset hold_mid up dn up dn vu vl pbias nbias vhc vmidc vdd 0 zcd_pump
ctriml vhl 0 5f
ctrimm vhm 0 5f
ctrimh vhh 0 5f
ctrimc vhc 0 5f
ical 0 vhc 100p
.ic v(vhl)=0.2 v(vhm)=0.4 v(vhh)=0.6 v(vhc)=0.4

* SOLVER
* The default gmin of 1 pS across every junction alone drains about 1 pA at
* 0.4 V, more than the devices leak, so it is lowered here
.options gmin=1e-15

.control
set num_threads=1
save v(vhl) v(vhm) v(vhh) v(vhc)
tran 10n 100u 0 1u

* DRIFT
* Measured on the offsets from the start values, because meas keeps only
* seven digits of a node voltage
let dvl = v(vhl) - 0.2
let dvm = v(vhm) - 0.4
let dvh = v(vhh) - 0.6
let dvc = v(vhc) - 0.4
meas tran dl0 find dvl at=1u
meas tran dl1 find dvl at=100u
meas tran dm0 find dvm at=1u
meas tran dm1 find dvm at=100u
meas tran dh0 find dvh at=1u
meas tran dh1 find dvh at=100u
meas tran dc0 find dvc at=1u
meas tran dc1 find dvc at=100u
let drift_vl_mv = dl1*1e3
let drift_vmid_mv = dm1*1e3
let drift_vu_mv = dh1*1e3
let drift_vh_100us_mv = max(abs(drift_vl_mv), max(abs(drift_vmid_mv), abs(drift_vu_mv)))

* LEAKAGE
* Slopes from 1 us on, after the release of the initial condition
let slope_vl = (dl1 - dl0)/99u
let slope_vmid = (dm1 - dm0)/99u
let slope_vu = (dh1 - dh0)/99u
let slope_cal = (dc1 - dc0)/99u
let hold_pf = 100p/(slope_cal - slope_vmid)*1e12
let slope_worst = max(abs(slope_vl), max(abs(slope_vmid), abs(slope_vu)))
let leak_pa = slope_worst*hold_pf
let leak_vl_pa = slope_vl*hold_pf
let leak_vmid_pa = slope_vmid*hold_pf
let leak_vu_pa = slope_vu*hold_pf

echo "hold_pf = $&hold_pf"
echo "leak_vl_pa = $&leak_vl_pa"
echo "leak_vmid_pa = $&leak_vmid_pa"
echo "leak_vu_pa = $&leak_vu_pa"
echo "leak_pa = $&leak_pa"
echo "drift_vl_mv = $&drift_vl_mv"
echo "drift_vmid_mv = $&drift_vmid_mv"
echo "drift_vu_mv = $&drift_vu_mv"
echo "drift_vh_100us_mv = $&drift_vh_100us_mv"
.endc
.end
