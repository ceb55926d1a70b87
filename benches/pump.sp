Pump packet timing, steps and vmid

* SUPPLY
* The pump has its own source so that its current is read apart from the bias
vsup vdd 0 {vdd}
vpump vddp 0 {vdd}

* BIAS
* The devices of zcd_bias written out, so that the drawn pump is the only cell in the deck
iref pbias 0 10u
xmpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpn nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnd nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RAILS
vvu vusrc 0 {0.6 + 0}
rvu vusrc vu 100
vvl vlsrc 0 {0.2 + 0}
rvl vlsrc vl 100

* CLOCK
* Rising edges at 5, 25, 45 and 65 ns
vclk clksrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clksrc clk 50

* STEERING
* An idle cycle, then up, down, fine up and fine down, then idle again. Each
* change comes at the sequencer's delay from the CLK pin at this corner.
.include "$ROOT/spice/zcd_sequencer_timing.spice"
.param late = {sequencer_delay}
vup upsrc 0 pwl(0 0 {25n + late} 0 {25.1n + late} {vdd} {45n + late} {vdd} {45.1n + late} 0)
rup upsrc up 50
vdn dnsrc 0 pwl(0 0 {45n + late} 0 {45.1n + late} {vdd} {65n + late} {vdd} {65.1n + late} 0)
rdn dnsrc dn 50
vupf upfsrc 0 pwl(0 0 {65n + late} 0 {65.1n + late} {vdd} {85n + late} {vdd} {85.1n + late} 0)
rupf upfsrc upf 50
vdnf dnfsrc 0 pwl(0 0 {85n + late} 0 {85.1n + late} {vdd} {105n + late} {vdd} {105.1n + late} 0)
rdnf dnfsrc dnf 50

* DEVICE UNDER TEST
xpump clk up dn upf dnf vu vl pbias nbias vh vmid vddp 0 zcd_pump
ctrim vh 0 5f
.ic v(vh)=0.4

.control
set num_threads=1
save v(vdd) v(clk) v(vh) v(vmid) v(vu) v(vl) v(up) v(dn) v(upf) v(dnf) v(xpump.gdu) v(xpump.gdl) v(xpump.gfu) v(xpump.gfl) v(xpump.gchg) i(vpump) i(vvu) i(vvl)
tran 5p 125n

let half = v(vdd)[0]/2

* TIMING OF EACH DUMP
* Start and end count from the rising CLK edge of the cycle. The lead is the time
* from the steering input's arrival at the pump pin to its dump gate opening.
meas tran tclk_u when v(clk)=$&half rise=2
meas tran tclk_d when v(clk)=$&half rise=3
meas tran tclk_uf when v(clk)=$&half rise=4
meas tran tclk_df when v(clk)=$&half rise=5
meas tran tin_u when v(up)=$&half rise=1
meas tran tin_d when v(dn)=$&half rise=1
meas tran tin_uf when v(upf)=$&half rise=1
meas tran tin_df when v(dnf)=$&half rise=1
meas tran ton_u when v(xpump.gdu)=$&half rise=1
meas tran toff_u when v(xpump.gdu)=$&half fall=1
meas tran ton_d when v(xpump.gdl)=$&half rise=1
meas tran toff_d when v(xpump.gdl)=$&half fall=1
meas tran ton_uf when v(xpump.gfu)=$&half rise=1
meas tran toff_uf when v(xpump.gfu)=$&half fall=1
meas tran ton_df when v(xpump.gfl)=$&half rise=1
meas tran toff_df when v(xpump.gfl)=$&half fall=1
let start_u = (ton_u - tclk_u)*1e9
let start_d = (ton_d - tclk_d)*1e9
let start_uf = (ton_uf - tclk_uf)*1e9
let start_df = (ton_df - tclk_df)*1e9
let end_u = (toff_u - tclk_u)*1e9
let end_d = (toff_d - tclk_d)*1e9
let end_uf = (toff_uf - tclk_uf)*1e9
let end_df = (toff_df - tclk_df)*1e9
let dump_start_ns = min(min(start_u, start_d), min(start_uf, start_df))
let dump_end_ns = max(max(end_u, end_d), max(end_uf, end_df))
let lead_u = (ton_u - tin_u)*1e9
let lead_d = (ton_d - tin_d)*1e9
let lead_uf = (ton_uf - tin_uf)*1e9
let lead_df = (ton_df - tin_df)*1e9
let dump_lead_ns = min(min(lead_u, lead_d), min(lead_uf, lead_df))
let steer_arrival_ns = (tin_u - tclk_u)*1e9

* CHARGE SWITCHES
meas tran tcharge_off when v(xpump.gchg)=$&half fall=2
meas tran tcharge_on when v(xpump.gchg)=$&half rise=2
let charge_open_ns = (tcharge_off - tclk_u)*1e9
let charge_close_ns = (tcharge_on - tclk_u)*1e9

* BREAK BEFORE MAKE
* Taken at 0.3 V, below any switch threshold, so a positive gap means the
* charge and dump switches of a side are never on together
meas tran tcharge_off_low when v(xpump.gchg)=0.3 fall=2
meas tran tdump_on_low when v(xpump.gdu)=0.3 rise=1
meas tran tdump_off_low when v(xpump.gdu)=0.3 fall=1
meas tran tcharge_on_low when v(xpump.gchg)=0.3 rise=2
let gap_open_ns = (tdump_on_low - tcharge_off_low)*1e9
let gap_close_ns = (tcharge_on_low - tdump_off_low)*1e9

* STEPS
meas tran vh_a find v(vh) at=24.9n
meas tran vh_b find v(vh) at=44.9n
meas tran vh_c find v(vh) at=64.9n
meas tran vh_d find v(vh) at=84.9n
meas tran vh_e find v(vh) at=104.9n
meas tran vh_f find v(vh) at=124.9n
let step_up_mv = (vh_b - vh_a)*1e3
let step_dn_mv = (vh_b - vh_c)*1e3
let step_upf_mv = (vh_d - vh_c)*1e3
let step_dnf_mv = (vh_d - vh_e)*1e3
let idle_step_mv = (vh_f - vh_e)*1e3

* STEP LAW
* Fits vh(n+1) = vh(n) + (rail - vh(n))/(ratio + 1) + injection to each pair of steps
meas tran vu_v find v(vu) at=120n
meas tran vl_v find v(vl) at=120n
let weight = (vh_b - vh_a + vh_b - vh_c)/(vu_v - vh_a + vh_b - vl_v)
let packet_ratio = 1/weight - 1
let injection_mv = (vh_b - vh_a - weight*(vu_v - vh_a))*1e3
let weight_fine = (vh_d - vh_c + vh_d - vh_e)/(vu_v - vh_c + vh_d - vl_v)
let fine_ratio = 1/weight_fine - 1
let fine_injection_mv = (vh_d - vh_c - weight_fine*(vu_v - vh_c))*1e3
meas tran vmid_end find v(vmid) at=120n
let vmid_v = vmid_end

* CURRENTS
meas tran ipump avg i(vpump) from=25n to=125n
meas tran ivu avg i(vvu) from=25n to=125n
meas tran ivl avg i(vvl) from=25n to=125n
let pump_idd_ua = -ipump*1e6
let vu_ua = -ivu*1e6
let vl_ua = ivl*1e6

echo "dump_start_ns = $&dump_start_ns"
echo "dump_end_ns = $&dump_end_ns"
echo "dump_lead_ns = $&dump_lead_ns"
echo "steer_arrival_ns = $&steer_arrival_ns"
echo "charge_open_ns = $&charge_open_ns"
echo "charge_close_ns = $&charge_close_ns"
echo "gap_open_ns = $&gap_open_ns"
echo "gap_close_ns = $&gap_close_ns"
echo "step_up_mv = $&step_up_mv"
echo "step_dn_mv = $&step_dn_mv"
echo "step_upf_mv = $&step_upf_mv"
echo "step_dnf_mv = $&step_dnf_mv"
echo "idle_step_mv = $&idle_step_mv"
echo "packet_ratio = $&packet_ratio"
echo "injection_mv = $&injection_mv"
echo "fine_ratio = $&fine_ratio"
echo "fine_injection_mv = $&fine_injection_mv"
echo "vmid_v = $&vmid_v"
echo "pump_idd_ua = $&pump_idd_ua"
echo "vu_ua = $&vu_ua"
echo "vl_ua = $&vl_ua"
.endc
.end
