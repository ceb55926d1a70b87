* Sequencer output delay from the CLK pin at each corner, for its d_cosim model
* The routed sequencer's own delay is shorter at every corner (flow/run_flow.sh holds
* each as the output budget of that corner). ngspice knows the corner only by its
* supply, so the delay is chosen by vdd.
.param sequencer_delay_slow = 2.3n
.param sequencer_delay_tt = 1.2n
.param sequencer_delay_fast = 0.95n
.param sequencer_delay = {vdd < 1.71 ? sequencer_delay_slow : (vdd < 1.89 ? sequencer_delay_tt : sequencer_delay_fast)}

* Loads on the sequencer's outputs in the macro, route and input gates together. The flow
* times the outputs at these loads, and the macro's route_load bench holds the extracted
* loads within them.
.param sequencer_load_steering = 20f
.param sequencer_load_short = 35f
* PRESET and PUMP_EN run along the pump's logic row to its gates.
.param sequencer_load_control = 25f
* POWER_DOWN and HOLD_MID cross the analog part to the bias, latch and pump.
.param sequencer_load_sleep = 50f
