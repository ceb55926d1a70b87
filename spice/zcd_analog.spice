* Analog part of the zero-current-detect channel
.subckt zcd_analog inp inn vcal clk iref vu vl short preset pump_en power_down hold_mid up dn upf dnf out vdd vss
xinswitch inp inn vcal short inp_int inn_int vdd vss zcd_inswitch
xpreamp inp_int inn_int vh vmid pbias outp outn vdd vss zcd_preamp
xlatch outp outn clk power_down out vdd vss zcd_latch
xpump clk pump_en preset hold_mid up dn upf dnf vu vl pbias nbias vh vmid vdd vss zcd_pump
xbias iref pbias nbias power_down vdd vss zcd_bias
.ends zcd_analog
