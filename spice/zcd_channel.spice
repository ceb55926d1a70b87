* Zero-current-detect channel with its calibration sequencer
* The bench defines zcd_sequencer_model, the d_cosim model of rtl/zcd_sequencer.sv,
* because its library path is known only at run time.

.model zcd_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model zcd_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.subckt zcd_channel inp inn vcal clk iref vu vl rst_n en refresh out done fail busy vdd vss

* ANALOG BLOCKS
xinswitch inp inn vcal short inp_int inn_int vdd vss zcd_inswitch
xpreamp inp_int inn_int vh vmid iref outp outn vdd vss zcd_preamp
xlatch outp outn clk out vdd vss zcd_latch
xpump clk up dn upf dnf vu vl iref nbias vh vmid vdd vss zcd_pump
xbias iref nbias vdd vss zcd_bias

* SEQUENCER
* Bridges sit at the logic's pins. Their 100 ps edges and the d_cosim model's delay
* (zcd_sequencer_timing.spice) stand for the routed sequencer's timing from the CLK pin.
abridge_in [clk rst_n en refresh out] [logic_clk logic_rst_n logic_en logic_refresh logic_dec] zcd_logic_in
asequencer [logic_clk logic_rst_n logic_en logic_refresh logic_dec] [logic_short logic_up logic_dn logic_upf logic_dnf logic_done logic_fail logic_busy] zcd_sequencer_model
abridge_out [logic_short logic_up logic_dn logic_upf logic_dnf logic_done logic_fail logic_busy] [short up dn upf dnf done fail busy] zcd_logic_out

* WIRE LOADS
* Routes between blocks stay here until the channel itself is drawn.
cw_vh vh vss 5f        $ wire estimate, pump to the trim gate
cw_vmid vmid vss 5f    $ wire estimate, pump to the trim gate
cw_outp outp vss 5f    $ wire estimate, preamplifier to latch
cw_outn outn vss 5f    $ wire estimate, preamplifier to latch
cw_pbias iref vss 10f  $ wire estimate, bias to the preamplifier tails
cw_nbias nbias vss 8f  $ wire estimate, bias to the pump's delay line
cw_short short vss 5f  $ wire estimate, sequencer to input switch
cw_up up vss 5f        $ wire estimate, sequencer to pump
cw_dn dn vss 5f        $ wire estimate, sequencer to pump
cw_upf upf vss 5f      $ wire estimate, sequencer to pump
cw_dnf dnf vss 5f      $ wire estimate, sequencer to pump
cw_out out vss 10f     $ wire estimate, latch to pin and sequencer
cw_refresh refresh vss 5f  $ wire estimate, pin to sequencer
cw_busy busy vss 10f   $ wire estimate, sequencer to pin
cw_clk clk vss 10f     $ wire estimate, pin to latch and pump
.ends zcd_channel
