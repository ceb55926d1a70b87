Pump packet timing, steps, preset, rest, vmid and its hold

* SUPPLY
* Each pump has its own source so that its current is read apart from the bias
vsup vdd 0 {vdd}
vpump vddp 0 {vdd}
vpump2 vddp2 0 {vdd}

* BIAS
* The devices of zcd_bias written out, so that the drawn pump is the only cell in the deck.
* Each pump has its own copy, so that neither sees the other's kicks on nbias.
iref pbias 0 10u
xmpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpn nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnd nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
iref2 pbias2 0 10u
xmpd2 pbias2 pbias2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpn2 nbias2 pbias2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnd2 nbias2 nbias2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RAILS
vvu vusrc 0 {0.6 + 0}
rvu vusrc vu 100
vvl vlsrc 0 {0.2 + 0}
rvl vlsrc vl 100
vvu2 vusrc2 0 {0.6 + 0}
rvu2 vusrc2 vu2 100
vvl2 vlsrc2 0 {0.2 + 0}
rvl2 vlsrc2 vl2 100

* CLOCK
* Rising edges every 20 ns from 5 ns; edge k rises at 5 + 20k ns
vclk clksrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clksrc clk 50
rclk2 clksrc clk2 50

* SEQUENCE
* Every change comes at the sequencer's delay from the CLK pin at this corner.
* edge 0      PUMP_EN rises, a partial pulse with no steering
* edge 1      PRESET, from vh = 0 V in the first pump and 0.6 V in the second
* edge 2      idle, the line running
* edges 3-6   up, down, fine up and fine down
* edge 7      PUMP_EN falls with DNF, the turn-off runt
* edges 8-17  ten cycles with PUMP_EN low, the line at rest
* edge 18     PUMP_EN rises
* edges 19-20 up and down after the rest
* edge 21     PUMP_EN falls with DN
* edges 25-75 HOLD_MID of the second pump high, the line at rest (second run only)
.include "$ROOT/spice/zcd_sequencer_timing.spice"
.param late = {sequencer_delay}
vpen pensrc 0 pwl(0 0 {5n + late} 0 {5.1n + late} {vdd} {145n + late} {vdd} {145.1n + late} 0
+ {365n + late} 0 {365.1n + late} {vdd} {425n + late} {vdd} {425.1n + late} 0)
rpen pensrc pump_en 50
rpen2 pensrc pump_en2 50
vpre presrc 0 pwl(0 0 {25n + late} 0 {25.1n + late} {vdd} {45n + late} {vdd} {45.1n + late} 0)
rpre presrc preset 50
rpre2 presrc preset2 50
vup upsrc 0 pwl(0 0 {65n + late} 0 {65.1n + late} {vdd} {85n + late} {vdd} {85.1n + late} 0
+ {385n + late} 0 {385.1n + late} {vdd} {405n + late} {vdd} {405.1n + late} 0)
rup upsrc up 50
vdn dnsrc 0 pwl(0 0 {85n + late} 0 {85.1n + late} {vdd} {105n + late} {vdd} {105.1n + late} 0
+ {405n + late} 0 {405.1n + late} {vdd} {425n + late} {vdd} {425.1n + late} 0)
rdn dnsrc dn 50
vupf upfsrc 0 pwl(0 0 {105n + late} 0 {105.1n + late} {vdd} {125n + late} {vdd} {125.1n + late} 0)
rupf upfsrc upf 50
vdnf dnfsrc 0 pwl(0 0 {125n + late} 0 {125.1n + late} {vdd} {145n + late} {vdd} {145.1n + late} 0)
rdnf dnfsrc dnf 50
vhold holdsrc 0 0
rhold holdsrc hold_mid 50
vhold2 hold2src 0 pwl(0 0 {505n + late} 0 {505.1n + late} {vdd} {1505n + late} {vdd} {1505.1n + late} 0)
rhold2 hold2src hold_mid2 50

* DEVICES UNDER TEST
* The second pump takes the same clock, PUMP_EN and PRESET and no packet.
xpump clk pump_en preset hold_mid up dn upf dnf vu vl pbias nbias vh vmid vddp 0 zcd_pump
ctrim vh 0 5f
xpump2 clk2 pump_en2 preset2 hold_mid2 0 0 0 0 vu2 vl2 pbias2 nbias2 vh2 vmid2 vddp2 0 zcd_pump
ctrim2 vh2 0 5f

* TRIM PAIR ON VMID2
* The preamplifier's trim pair at its working point, so that vmid2 carries the two vmid
* gates: the 15 uA tail, the vh side's gates at 0.4 V and the drains at the loads' 0.25 V.
itrim2 vdd trim2 15u
xmh2a trimout2 trimref2 trim2 trim2 sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.5 ad=0.51 as=0.51 pd=4.08 ps=4.08
xmh2b trimout2 trimref2 trim2 trim2 sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.5 ad=0.51 as=0.51 pd=4.08 ps=4.08
xmm2a trimout2 vmid2 trim2 trim2 sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.5 ad=0.51 as=0.51 pd=4.08 ps=4.08
xmm2b trimout2 vmid2 trim2 trim2 sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.5 ad=0.51 as=0.51 pd=4.08 ps=4.08
vtrimref2 trimref2 0 {0.4 + 0}
vtrimout2 trimout2 0 {0.25 + 0}
.ic v(vh)=0 v(vh2)=0.6

.control
set num_threads=1
save v(vdd) v(clk) v(vh) v(vmid) v(vh2) v(vmid2) v(hold_mid2) v(vu) v(vl) v(up) v(dn) v(upf) v(dnf) v(preset) v(pump_en) v(xpump.gdu) v(xpump.gdl) v(xpump.gfu) v(xpump.gfl) v(xpump.gchg) v(xpump.gpr) v(xpump.t2) i(vpump) i(vvu) i(vvl)
tran 5p 445n

let half = v(vdd)[0]/2

* TIMING OF EACH DUMP
* Start and end count from the rising CLK edge of the cycle. The lead is the time
* from the steering input's arrival at the pump pin to its dump gate opening. The
* packets after the rest count with the first four.
meas tran tclk_u when v(clk)=$&half rise=1 td=64n
meas tran tclk_d when v(clk)=$&half rise=1 td=84n
meas tran tclk_uf when v(clk)=$&half rise=1 td=104n
meas tran tclk_df when v(clk)=$&half rise=1 td=124n
meas tran tclk_ur when v(clk)=$&half rise=1 td=384n
meas tran tclk_dr when v(clk)=$&half rise=1 td=404n
meas tran tin_u when v(up)=$&half rise=1
meas tran tin_d when v(dn)=$&half rise=1
meas tran tin_uf when v(upf)=$&half rise=1
meas tran tin_df when v(dnf)=$&half rise=1
meas tran tin_ur when v(up)=$&half rise=2
meas tran tin_dr when v(dn)=$&half rise=2
meas tran ton_u when v(xpump.gdu)=$&half rise=1
meas tran toff_u when v(xpump.gdu)=$&half fall=1
meas tran ton_d when v(xpump.gdl)=$&half rise=1
meas tran toff_d when v(xpump.gdl)=$&half fall=1
meas tran ton_uf when v(xpump.gfu)=$&half rise=1
meas tran toff_uf when v(xpump.gfu)=$&half fall=1
meas tran ton_df when v(xpump.gfl)=$&half rise=1
meas tran toff_df when v(xpump.gfl)=$&half fall=1
meas tran ton_ur when v(xpump.gdu)=$&half rise=2
meas tran toff_ur when v(xpump.gdu)=$&half fall=2
meas tran ton_dr when v(xpump.gdl)=$&half rise=2
meas tran toff_dr when v(xpump.gdl)=$&half fall=2
let start_u = (ton_u - tclk_u)*1e9
let start_d = (ton_d - tclk_d)*1e9
let start_uf = (ton_uf - tclk_uf)*1e9
let start_df = (ton_df - tclk_df)*1e9
let start_ur = (ton_ur - tclk_ur)*1e9
let start_dr = (ton_dr - tclk_dr)*1e9
let end_u = (toff_u - tclk_u)*1e9
let end_d = (toff_d - tclk_d)*1e9
let end_uf = (toff_uf - tclk_uf)*1e9
let end_df = (toff_df - tclk_df)*1e9
let end_ur = (toff_ur - tclk_ur)*1e9
let end_dr = (toff_dr - tclk_dr)*1e9
let dump_start_ns = min(min(min(start_u, start_d), min(start_uf, start_df)), min(start_ur, start_dr))
let dump_end_ns = max(max(max(end_u, end_d), max(end_uf, end_df)), max(end_ur, end_dr))
let lead_u = (ton_u - tin_u)*1e9
let lead_d = (ton_d - tin_d)*1e9
let lead_uf = (ton_uf - tin_uf)*1e9
let lead_df = (ton_df - tin_df)*1e9
let lead_ur = (ton_ur - tin_ur)*1e9
let lead_dr = (ton_dr - tin_dr)*1e9
let steer_arrival_ns = (tin_u - tclk_u)*1e9

* PRESET TIMING
* The preset gate opens on t2 as the dumps do, so its lead from PRESET's arrival joins
* the dumps' in dump_lead_ns, and is printed apart too.
meas tran tclk_pr when v(clk)=$&half rise=1 td=24n
meas tran tin_pr when v(preset)=$&half rise=1
meas tran ton_pr when v(xpump.gpr)=$&half rise=1
meas tran toff_pr when v(xpump.gpr)=$&half fall=1
let preset_lead_ns = (ton_pr - tin_pr)*1e9
let preset_start_ns = (ton_pr - tclk_pr)*1e9
let preset_end_ns = (toff_pr - tclk_pr)*1e9
let preset_width_ns = (toff_pr - ton_pr)*1e9
let dump_lead_ns = min(min(min(lead_u, lead_d), min(lead_uf, lead_df)), min(min(lead_ur, lead_dr), preset_lead_ns))

* CHARGE SWITCHES
meas tran tcharge_off when v(xpump.gchg)=$&half fall=1 td=64n
meas tran tcharge_on when v(xpump.gchg)=$&half rise=1 td=64n
let charge_open_ns = (tcharge_off - tclk_u)*1e9
let charge_close_ns = (tcharge_on - tclk_u)*1e9

* BREAK BEFORE MAKE
* Taken at 0.3 V, below any switch threshold, so a positive gap means the
* charge and dump switches of a side are never on together
meas tran tcharge_off_low when v(xpump.gchg)=0.3 fall=1 td=64n
meas tran tdump_on_low when v(xpump.gdu)=0.3 rise=1
meas tran tdump_off_low when v(xpump.gdu)=0.3 fall=1
meas tran tcharge_on_low when v(xpump.gchg)=0.3 rise=1 td=64n
let gap_open_ns = (tdump_on_low - tcharge_off_low)*1e9
let gap_close_ns = (tcharge_on_low - tdump_off_low)*1e9

* STEPS
* The idle step is the cycle in which PUMP_EN falls while DNF is still high. Its pulse
* runs whole, and with DNF low by t2 no dump or preset gate opens (turnoff_gate_v).
meas tran vh_a find v(vh) at=64.9n
meas tran vh_b find v(vh) at=84.9n
meas tran vh_c find v(vh) at=104.9n
meas tran vh_d find v(vh) at=124.9n
meas tran vh_e find v(vh) at=144.9n
meas tran vh_f find v(vh) at=164.9n
let step_up_mv = (vh_b - vh_a)*1e3
let step_dn_mv = (vh_b - vh_c)*1e3
let step_upf_mv = (vh_d - vh_c)*1e3
let step_dnf_mv = (vh_d - vh_e)*1e3
let idle_step_mv = (vh_f - vh_e)*1e3
meas tran off_gdu max v(xpump.gdu) from=145n to=165n
meas tran off_gdl max v(xpump.gdl) from=145n to=165n
meas tran off_gfu max v(xpump.gfu) from=145n to=165n
meas tran off_gfl max v(xpump.gfl) from=145n to=165n
meas tran off_gpr max v(xpump.gpr) from=145n to=165n
let turnoff_gate_v = max(max(max(off_gdu, off_gdl), max(off_gfu, off_gfl)), off_gpr)

* REST
* With PUMP_EN low the line must not start: t2 stays low through the rest
meas tran rest_t2_v max v(xpump.t2) from=165n to=365n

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

* AFTER THE REST
* The same fit to the up and down pair after ten cycles with PUMP_EN low
meas tran vh_g find v(vh) at=384.9n
meas tran vh_h find v(vh) at=404.9n
meas tran vh_i find v(vh) at=424.9n
let weight_idle = (vh_h - vh_g + vh_h - vh_i)/(vu_v - vh_g + vh_h - vl_v)
let packet_ratio_idle = 1/weight_idle - 1

* PRESET
* Landing points at the end of the cycle after the preset, from 0 V and from 0.6 V
meas tran vh_pre find v(vh) at=64.9n
meas tran vh2_pre find v(vh2) at=64.9n
meas tran vmid_pre find v(vmid) at=64.9n
let preset_landing_v = vh_pre
let preset_landing_mv = (vh_pre - vmid_pre)*1e3
let preset_landing_hi_mv = (vh2_pre - vmid_pre)*1e3
let preset_spread_mv = abs(vh2_pre - vh_pre)*1e3
* The current from VU into VL near the end of the pulse, with vh settled, less the
* divider's before the pulse
meas tran ipreset find i(vvu) at=34n
meas tran ivu_before avg i(vvu) from=20n to=25n
let preset_current_ua = (ivu_before - ipreset)*1e6

* CURRENTS
* Running: the idle cycle after the preset and the four packets. At rest: nine cycles
* with PUMP_EN low and CLK running.
meas tran ipump avg i(vpump) from=45n to=145n
meas tran ivu avg i(vvu) from=45n to=145n
meas tran ivl avg i(vvl) from=45n to=145n
meas tran irest avg i(vpump) from=185n to=365n
let pump_idd_ua = -ipump*1e6
let vu_ua = -ivu*1e6
let vl_ua = ivl*1e6
let pump_rest_ua = -irest*1e6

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
echo "turnoff_gate_v = $&turnoff_gate_v"
echo "rest_t2_v = $&rest_t2_v"
echo "packet_ratio = $&packet_ratio"
echo "injection_mv = $&injection_mv"
echo "fine_ratio = $&fine_ratio"
echo "fine_injection_mv = $&fine_injection_mv"
echo "packet_ratio_idle = $&packet_ratio_idle"
echo "vmid_v = $&vmid_v"
echo "preset_lead_ns = $&preset_lead_ns"
echo "preset_start_ns = $&preset_start_ns"
echo "preset_end_ns = $&preset_end_ns"
echo "preset_width_ns = $&preset_width_ns"
echo "preset_landing_v = $&preset_landing_v"
echo "preset_landing_mv = $&preset_landing_mv"
echo "preset_landing_hi_mv = $&preset_landing_hi_mv"
echo "preset_spread_mv = $&preset_spread_mv"
echo "preset_current_ua = $&preset_current_ua"
echo "pump_idd_ua = $&pump_idd_ua"
echo "pump_rest_ua = $&pump_rest_ua"
echo "vu_ua = $&vu_ua"
echo "vl_ua = $&vl_ua"

* VMID HOLD
* A second run, at a coarser step, reaches the second pump's hold cycle after the
* sequence. The open step is the switch's kick while vmid2 is held, the closed step what
* is left 100 ns after the switch closes again.
tran 1n 1610n
let half = v(vdd)[0]/2
meas tran vmid_before find v(vmid2) at=504n
meas tran thold_rise when v(hold_mid2)=$&half rise=1
meas tran thold_fall when v(hold_mid2)=$&half fall=1
let topen = thold_rise + 50n
let tclosed = thold_fall + 100n
meas tran vmid_open find v(vmid2) at=$&topen
meas tran vmid_closed find v(vmid2) at=$&tclosed
let hold_open_step_mv = (vmid_open - vmid_before)*1e3
let hold_step_mv = (vmid_closed - vmid_before)*1e3
echo "hold_open_step_mv = $&hold_open_step_mv"
echo "hold_step_mv = $&hold_step_mv"
.endc
.end
