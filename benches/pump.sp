Pump packet timing, steps and vmid

* SUPPLY
* The pump has its own source so that its current is read apart from the bias
vsup vdd 0 {vdd}
vpump vddp 0 {vdd}

* BIAS
iref pbias 0 10u
xbias pbias nbias vdd 0 zcd_bias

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
* An idle cycle, then up, then down, then idle again. Each change comes
* 1.2 ns after the clock edge, as from the logic bridge.
vup upsrc 0 pwl(0 0 26.2n 0 26.3n {vdd} 46.2n {vdd} 46.3n 0)
rup upsrc up 50
vdn dnsrc 0 pwl(0 0 46.2n 0 46.3n {vdd} 66.2n {vdd} 66.3n 0)
rdn dnsrc dn 50

* DEVICE UNDER TEST
xpump clk up dn vu vl pbias nbias vh vmid vddp 0 zcd_pump
ctrim vh 0 5f
.ic v(vh)=0.4

.control
set num_threads=1
save v(vdd) v(clk) v(vh) v(vmid) v(vu) v(vl) v(xpump.gdu) v(xpump.gdl) v(xpump.gchg) i(vpump) i(vvu) i(vvl)
tran 5p 85n

let half = v(vdd)[0]/2

* TIMING IN THE UP CYCLE
meas tran tclk when v(clk)=$&half rise=2
meas tran tdump_on when v(xpump.gdu)=$&half rise=1
meas tran tdump_off when v(xpump.gdu)=$&half fall=1
meas tran tcharge_off when v(xpump.gchg)=$&half fall=2
meas tran tcharge_on when v(xpump.gchg)=$&half rise=2
let dump_start_ns = (tdump_on - tclk)*1e9
let dump_end_ns = (tdump_off - tclk)*1e9
let charge_open_ns = (tcharge_off - tclk)*1e9
let charge_close_ns = (tcharge_on - tclk)*1e9

* BREAK BEFORE MAKE
* Taken at 0.3 V, below any switch threshold, so a positive gap means the
* charge and dump switches of a side are never on together
meas tran tcharge_off_low when v(xpump.gchg)=0.3 fall=2
meas tran tdump_on_low when v(xpump.gdu)=0.3 rise=1
meas tran tdump_off_low when v(xpump.gdu)=0.3 fall=1
meas tran tcharge_on_low when v(xpump.gchg)=0.3 rise=2
let gap_open_ns = (tdump_on_low - tcharge_off_low)*1e9
let gap_close_ns = (tcharge_on_low - tdump_off_low)*1e9

* DOWN DUMP
meas tran tclk_dn when v(clk)=$&half rise=3
meas tran tdn_on when v(xpump.gdl)=$&half rise=1
meas tran tdn_off when v(xpump.gdl)=$&half fall=1
let dump_dn_start_ns = (tdn_on - tclk_dn)*1e9
let dump_dn_end_ns = (tdn_off - tclk_dn)*1e9

* STEPS
meas tran vh_a find v(vh) at=24.9n
meas tran vh_b find v(vh) at=44.9n
meas tran vh_c find v(vh) at=64.9n
meas tran vh_d find v(vh) at=84.9n
let step_up_mv = (vh_b - vh_a)*1e3
let step_dn_mv = (vh_b - vh_c)*1e3
let idle_step_mv = (vh_d - vh_c)*1e3

* STEP LAW
* Fits vh(n+1) = vh(n) + (rail - vh(n))/(ratio + 1) + injection to the two steps
meas tran vu_v find v(vu) at=80n
meas tran vl_v find v(vl) at=80n
let weight = (vh_b - vh_a + vh_b - vh_c)/(vu_v - vh_a + vh_b - vl_v)
let packet_ratio = 1/weight - 1
let injection_mv = (vh_b - vh_a - weight*(vu_v - vh_a))*1e3
meas tran vmid_end find v(vmid) at=80n
let vmid_v = vmid_end

* CURRENTS
meas tran ipump avg i(vpump) from=25n to=85n
meas tran ivu avg i(vvu) from=25n to=85n
meas tran ivl avg i(vvl) from=25n to=85n
let pump_idd_ua = -ipump*1e6
let vu_ua = -ivu*1e6
let vl_ua = ivl*1e6

echo "dump_start_ns = $&dump_start_ns"
echo "dump_end_ns = $&dump_end_ns"
echo "dump_dn_start_ns = $&dump_dn_start_ns"
echo "dump_dn_end_ns = $&dump_dn_end_ns"
echo "charge_open_ns = $&charge_open_ns"
echo "charge_close_ns = $&charge_close_ns"
echo "gap_open_ns = $&gap_open_ns"
echo "gap_close_ns = $&gap_close_ns"
echo "step_up_mv = $&step_up_mv"
echo "step_dn_mv = $&step_dn_mv"
echo "idle_step_mv = $&idle_step_mv"
echo "packet_ratio = $&packet_ratio"
echo "injection_mv = $&injection_mv"
echo "vmid_v = $&vmid_v"
echo "pump_idd_ua = $&pump_idd_ua"
echo "vu_ua = $&vu_ua"
echo "vl_ua = $&vl_ua"
.endc
.end
