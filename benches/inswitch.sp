Input switch on-resistance and settling

* SUPPLY
vsup vdd 0 {vdd}

* ON-RESISTANCE
* Three copies with short low, each with 10 uA forced from inp_int back into its input
vr1 rin1 0 {-0.1 + 0}
vr2 rin2 0 {0 + 0}
vr3 rin3 0 {0.1 + 0}
vrcal rcal 0 {0 + 0}
vrshort rshort 0 0
ir1 0 rint1 10u
ir2 0 rint2 10u
ir3 0 rint3 10u
xr1 rin1 rcal rcal rshort rint1 rinn1 vdd 0 zcd_inswitch
xr2 rin2 rcal rcal rshort rint2 rinn2 vdd 0 zcd_inswitch
xr3 rin3 rcal rcal rshort rint3 rinn3 vdd 0 zcd_inswitch

* SETTLING
* inp at +100 mV and vcal at -40 mV (threshold mode), all through 1 kOhm. short rises
* at 5 ns and falls at 25 ns.
vinp srcp 0 {0.1 + 0}
vinn srcn 0 {0 + 0}
vcal srccal 0 {-0.04 + 0}
vshort srcshort 0 pulse(0 {vdd} 4.95n 100p 100p 19.9n 40n)
rinp srcp inp 1k
rinn srcn inn 1k
rcal srccal vcal 1k
rshort srcshort short 1k
xdut inp inn vcal short inp_int inn_int vdd 0 zcd_inswitch
cinp_int inp_int 0 20f  $ preamplifier main pair gate
cinn_int inn_int 0 20f

.control
set num_threads=1
save v(rin1) v(rin2) v(rin3) v(rint1) v(rint2) v(rint3) v(inp) v(vcal) v(short) v(inp_int) v(vdd)
tran 2p 45n

* on-resistance from the end of the run
meas tran vd1 find v(rint1) at=44n
meas tran vd2 find v(rint2) at=44n
meas tran vd3 find v(rint3) at=44n
meas tran vs1 find v(rin1) at=44n
meas tran vs2 find v(rin2) at=44n
meas tran vs3 find v(rin3) at=44n
let r_on_neg_ohm = (vd1 - vs1)/10e-6
let r_on_mid_ohm = (vd2 - vs2)/10e-6
let r_on_pos_ohm = (vd3 - vs3)/10e-6

* error 4 ns after each edge of short
let short_rel = v(short)/v(vdd)
meas tran t_close when short_rel=0.5 rise=1
meas tran t_open when short_rel=0.5 fall=1
let t_close_check = t_close + 4n
let t_open_check = t_open + 4n
let err_cal = v(inp_int) - v(vcal)
let err_inp = v(inp_int) - v(inp)
meas tran e_cal find err_cal at=9n
meas tran e_inp find err_inp at=29n
let error_vcal_uv = e_cal*1e6
let error_inp_uv = e_inp*1e6

* settling to within 0.1 mV, from the 50 % point of short
let win_cal = (time gt 4.9n) and (time lt 24n)
let win_inp = (time gt 24.9n) and (time lt 44n)
let dev_cal = abs(err_cal)*win_cal
let dev_inp = abs(err_inp)*win_inp
meas tran t_settle_cal when dev_cal=1e-4 fall=last
meas tran t_settle_inp when dev_inp=1e-4 fall=last
let settle_cal_ns = (t_settle_cal - t_close)*1e9
let settle_inp_ns = (t_settle_inp - t_open)*1e9

echo "r_on_neg_ohm = $&r_on_neg_ohm"
echo "r_on_mid_ohm = $&r_on_mid_ohm"
echo "r_on_pos_ohm = $&r_on_pos_ohm"
echo "error_vcal_uv = $&error_vcal_uv"
echo "error_inp_uv = $&error_inp_uv"
echo "settle_cal_ns = $&settle_cal_ns"
echo "settle_inp_ns = $&settle_inp_ns"
.endc
.end
