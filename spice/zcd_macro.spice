* Zero-current-detect channel macro: the analog part and the routed sequencer
.subckt zcd_macro inp inn vcal clk iref vu vl rst_n en refresh sleep out done fail busy vdd vss
xanalog inp inn vcal clk iref vu vl short preset pump_en power_down hold_mid up dn upf dnf out vdd vss zcd_analog
xsequencer busy clk out dn dnf done en fail hold_mid power_down preset pump_en refresh rst_n short sleep up upf vss vdd zcd_sequencer
.ends zcd_macro
