* Zero-current-detect channel with its calibration sequencer
* The bench defines zcd_sequencer_model, the d_cosim model of rtl/zcd_sequencer.sv,
* because its library path is known only at run time.

.model zcd_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model zcd_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.subckt zcd_channel inp inn vcal clk iref vu vl rst_n en refresh sleep out done fail busy vdd vss

* ANALOG PART
xanalog inp inn vcal clk iref vu vl short preset pump_en power_down hold_mid up dn upf dnf out vdd vss zcd_analog

* SEQUENCER
* Bridges sit at the logic's pins. Their 100 ps edges and the d_cosim model's delay
* (zcd_sequencer_timing.spice) stand for the routed sequencer's timing from the CLK pin.
abridge_in [clk rst_n en refresh sleep out] [logic_clk logic_rst_n logic_en logic_refresh logic_sleep logic_dec] zcd_logic_in
asequencer [logic_clk logic_rst_n logic_en logic_refresh logic_sleep logic_dec] [logic_short logic_preset logic_pump_en
+ logic_power_down logic_hold_mid logic_up logic_dn logic_upf logic_dnf logic_done logic_fail logic_busy] zcd_sequencer_model
abridge_out [logic_short logic_preset logic_pump_en logic_power_down logic_hold_mid logic_up logic_dn logic_upf logic_dnf
+ logic_done logic_fail logic_busy] [short_drive preset_drive pump_en_drive power_down_drive hold_mid_drive up_drive
+ dn_drive upf_drive dnf_drive done_drive fail_drive busy_drive] zcd_logic_out

* OUTPUT DRIVERS
* Each output reaches its net through 200 Ohm, about a small buffer's output resistance.
* With the bridge's ideal source straight on a net that the extraction couples to CLK,
* ngspice's time step collapsed at a clock edge once the largest step was 1 ns.
rdrive_short short_drive short 200
rdrive_preset preset_drive preset 200
rdrive_pump_en pump_en_drive pump_en 200
rdrive_power_down power_down_drive power_down 200
rdrive_hold_mid hold_mid_drive hold_mid 200
rdrive_up up_drive up 200
rdrive_dn dn_drive dn 200
rdrive_upf upf_drive upf 200
rdrive_dnf dnf_drive dnf 200
rdrive_done done_drive done 200
rdrive_fail fail_drive fail 200
rdrive_busy busy_drive busy 200

* WIRE LOADS
* The routes inside zcd_analog are drawn and extracted with it. The sequencer's side of the
* macro is seen through the bridges, which carry its timing at the macro's extracted loads,
* so only the two routes that transistors drive carry capacitors here.
cw_out out vss 10f     $ macro route estimate, analog part to the sequencer and the OUT pin
cw_clk clk vss 10f     $ macro route estimate, CLK pin to the analog part and the sequencer
.ends zcd_channel
