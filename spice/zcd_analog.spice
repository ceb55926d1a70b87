* Analog part of the zero-current-detect channel
.subckt zcd_analog inp inn vcal clk iref vu vl short preset pump_en up dn upf dnf out vdd vss
xinswitch inp inn vcal short inp_int inn_int vdd vss zcd_inswitch
xpreamp inp_int inn_int vh vmid iref outp outn vdd vss zcd_preamp
xlatch outp outn clk out vdd vss zcd_latch
xpump clk pump_en preset up dn upf dnf vu vl iref nbias vh vmid vdd vss zcd_pump
xbias iref nbias vdd vss zcd_bias
.ends zcd_analog
