# amity-null datasheet

amity-null is a clocked zero-current-detect comparator with a self-calibrated input offset. A start-up calibration presets the holding capacitor's voltage near the middle of its range, then steers charge packets onto the 64-unit capacitor, whose voltage drives a trim pair in the preamplifier, until the comparator dithers about its own trip point. Coarse packets approach the balance, a fine pair of about a third of the step dithers about it from the first reversal on, and six vote windows, each of four decisions that must all agree, end the calibration. The trim is then held with the clock running or stopped, and the pump's pulse line rests until a packet can come.

Figures come from the sign-off run of `bash .ci/run` on commit 8eda53d in a clean clone (signoff run on every configuration in signoff/, SIGNOFF PASS) unless a line names another. The channel is simulated from the drawn analog part, zcd_analog, extracted whole with the routes between its five blocks, and from the sequencer's d_cosim model at the delays that the routed sequencer meets at the macro's extracted loads. Noise figures are estimates from .noise, since ngspice's devices are silent in transient. The calibrate and trim benches inject a seeded input noise of 0.33 mV rms, the largest of the three corners' estimates, once a cycle and in series with both INP and VCAL, so it reaches the preamplifier in both phases. The calibrate bench finds the trip point after calibration on a ramp of 0.1 mV a cycle over +-1.6 mV with the noise off, so residuals are resolved to 0.05 mV; the offset bench finds the untrimmed trip point on a ramp of 2 mV a cycle and then on one of 0.1 mV a cycle over 1.2 mV either side of it.

## Pins

The pins are listed in the order of the subcircuit zcd_channel (spice/zcd_channel.spice), which the symbol views/zcd_channel.sym and the model views/zcd_channel.sv follow.

| pin | direction | description |
|---|---|---|
| INP | analog in | blanked switch node, -100 to +100 mV while sensing |
| INN | analog in | power ground reference, 0 V |
| VCAL | analog in | calibration reference, tied to INN in use (an offset here sets the trip point) |
| CLK | digital in | 50 MHz, 50 % duty |
| IREF | analog in | 10 uA reference current sunk by the chip; the channel opens the path in sleep, so the sink's output must tolerate falling to 0 V |
| VU | analog in | upper pump rail from a reference, 0.6 V |
| VL | analog in | lower pump rail from a reference, 0.2 V |
| RST_N | digital in | asynchronous reset, active low |
| EN | digital in | a rising EN starts calibration |
| REFRESH | digital in | synchronous to CLK, high while the controller does not need OUT, which requests refresh windows after DONE without FAIL |
| SLEEP | digital in | synchronous to CLK, high while the controller needs no decision; honoured after DONE and while EN is low, ignored during a calibration |
| OUT | digital out | 1 when INP > INN |
| DONE | digital out | calibration finished |
| FAIL | digital out | calibration finished without dither |
| BUSY | digital out | high through a refresh window, a sleep and a wake, until the first valid evaluation after it has been latched (OUT is not valid while BUSY is high) |
| VDD | supply | 1.8 V (1.62 to 1.98 V) |
| VSS | supply | ground and power ground |

## Conditions

| corner | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| slow | ss | 1.62 V | -40 C | high |
| fast | ff | 1.98 V | 85 C | low |

Bench conditions: 50 MHz clock with 100 ps edges through 50 Ohm, IREF 10 uA, VU 0.6 V and VL 0.2 V through 100 Ohm, INP, INN and VCAL through 200 Ohm, OUT loaded with 20 fF, VCAL following INN.

## Offset before and after trim

| figure | tt | slow | fast | source |
|---|---|---|---|---|
| untrimmed trip point, no mismatch (mV) | -0.10 | -0.10 | 0.10 | extracted |
| untrimmed offset sigma, 20 mismatch samples (mV) | 5.33 | | | extracted |
| residual offset after calibration, no mismatch (mV) | 0.005 | 0.005 | 0.10 | extracted |
| residual offset, 20 mismatch samples: worst, rms (mV) | 0.20, 0.09 | | | extracted |
| residual offset, 10,000 offsets across +-20 mV: 99th, 99.9th percentile, worst (mV) | 0.33, 0.41, 0.55 | 0.31, 0.37, 0.51 | 0.36, 0.44, 0.48 | model |

The 10,000-sample line comes from the model bench of the same run, which fits the loop model from the extracted blocks at each corner and draws each calibration's noise from that corner's own estimate (230, 168 and 304 uV rms). It found no failed calibration and at most 99 cycles, which bounds the model's rate of calibrations beyond 1.5 mV below 3.0e-4 at 95 % confidence. doc/residual.md compares the fine pair with the other levers, and the count of vote windows.

![Trip point before and after calibration](offset_trim.png)

## Calibration

A rising EN starts a calibration. The inputs are shorted to VCAL for four cycles, and in the second of them the preset closes two resistor and switch paths from VU and VL onto vh for about 9 ns, which land vh near vmid from any level that Ch held. Coarse packets then approach the balance, fine ones dither about it from the first reversal on, and after 16 fine packets the reversal that ends a run in the more frequent direction opens six vote windows. Each window counts four decisions and applies one fine packet only if all four agree. The last window's packet edge raises DONE. A calibration with no balance within 168 packets ends with DONE and FAIL together.

| edge from the first that samples EN high | SHORT | PRESET | PUMP_EN | packets |
|---|---|---|---|---|
| 0 | rises | | rises | |
| 1 | high | high for one cycle | high | preset paths close from about 2.6 ns (tt) until the pulse line resets after CLK falls |
| 4 onwards | high | | high | one coarse packet a cycle, fine ones from the first reversal on |
| X (dither ends) | high | | high | none |
| X + 1 to X + 24 | high | | high | a fine packet at X + 4k only if the four decisions read at X + 4k - 3 to X + 4k agree |
| X + 24 | falls, DONE rises | | high | the last window's packet, if any |
| X + 25 | low | | falls | none, the pulse line rests |

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| preset landing, vh less vmid (mV) | -0.33 | -1.20 | -2.42 | |
| preset landings from 0 V and from 0.6 V, difference (mV) | 0.01 | 0.11 | 0.001 | |
| current from VU into VL while the preset paths are closed (uA) | 170 | 150 | 191 | |
| cycles from EN to DONE, no mismatch | 47 | 47 | 48 | at most 200 (own row 60) |
| cycles from EN to DONE, 20 mismatch samples | 47 to 65 | | | at most 200 |
| cycles from EN to DONE against 20 mV above and below the trip point | | 95, 94 | | at most 120 (own rows) |
| largest offset calibrated out from power-up within 200 cycles, above and below the trip point (mV) | | 29.5, 29.6 | | at least 20, at slow |
| cycles to calibrate it, above and below | | 181, 191 | | at most 200 |
| trim gain Gt at vh = vmid | 0.197 | 0.194 | 0.194 | |
| packet ratio Ch / Cu, with parasitics | 60.2 | 60.6 | 59.9 | at least 55 |
| packet ratio after ten cycles with the pulse line at rest | 60.2 | 60.6 | 59.9 | at least 55 (own row) |
| fine packet ratio Ch / Cuf, with parasitics | 168.5 | 167.5 | 169.0 | at least 150 |
| model cycles-to-done against transistors (%) | 2.2 | 0.0 | 2.1 | at most 15 |

The preset figures come from the pump bench on the extracted pump. The model starts each calibration from the landing that the pump bench prints at its corner, and six vote windows were chosen on it (doc/residual.md). The trim range is searched by calibrating the whole channel from power-up against VCAL set beyond the untrimmed trip point, then ramping the input 1.5 mV either side of VCAL. A target counts as calibrated out when DONE comes without FAIL within 200 cycles and the trip point lies on that ramp. Targets of 20, 25 and 30 mV a side run in parallel, then one 2.5 mV step above the largest one reached. At slow both ends reached 30 mV (trip points 29.5 and 29.6 mV from the untrimmed one) and the calibrations at 32.5 mV ended in FAIL. These figures come from the trim range bench of the same sign-off run.

![Calibration from power-up](calibration.png)

## Detection and timing

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| detect errors, 41 decisions of +-2 to +-100 mV, OUT sampled in both clock phases | 0 | 0 | 0 | 0 |
| clock-to-output delay at 2 mV overdrive, rising and falling OUT (ns) | 1.22, 1.33 | 2.07, 2.24 | 0.91, 0.99 | at most 3 |
| sequencer outputs at the pump, from CLK rising, as simulated (ns) | 1.20 | 2.30 | 0.95 | |
| routed sequencer's delay from the CLK pin to its slowest output to the pump, at the macro's loads (ns) | 0.94 | 2.02 | 0.62 | |
| dump switch closes, from CLK rising (ns) | 2.61 | 3.61 | 2.12 | |
| dump or preset gate opens after its input arrives (ns) | 1.37 | 1.18 | 1.14 | at least 0.3 |
| dump switch opens, from CLK rising (ns) | 3.40 | 4.77 | 2.71 | before CLK falls (10 ns) |

The routed sequencer is timed from the CLK pin against the delay that the channel's d_cosim model uses at each corner (2.3, 1.2 and 0.95 ns), with the loads that the macro's drawn routes and the gates they drive put on its outputs (20 fF on UP, DN, UPF and DNF, 25 fF on PRESET and PUMP_EN, 50 fF on POWER_DOWN and HOLD_MID and 35 fF on SHORT, against 15.7, 24.7, 36.7 and 30.2 fF extracted, the worst of each group at fast). It meets them with 0.165 ns of setup slack and 0.147 ns of hold slack, with no routing violation. Its slow corner is timed with the largest wire RC and its fast corner with the least. The clock-to-output delay is longer than the schematic's (0.86, 1.33 and 0.66 ns), mostly from the latch's own wiring on sp, sn, xp and xn and the drawn OUT route across the analog part.

## Hold

| figure | tt | fast | limit |
|---|---|---|---|
| hold node leakage, pump idle, clock stopped (pA) | 0.014 | 4.48 | |
| input-referred drift over 100 us (mV) | | 0.070 | at most 1, at fast |
| input-referred drift over 1 ms (mV) | | 0.70 | stretch, at most 1 |

The preset switches' drain junctions on vh carry about 3.3 pA of the leakage at fast.

## Background refresh

A refresh window re-trims the held offset while the converter runs. The controller raises REFRESH, synchronous to CLK, while it does not need OUT, for example in the idle time of discontinuous conduction after a zero crossing. Windows are honoured only after DONE without FAIL.

| pin | direction | description |
|---|---|---|
| REFRESH | digital in | high from the edge before E0 through E5 for a whole window; low at any of E1 to E5 ends the window at that edge with no packet |
| BUSY | digital out | high from E0 until E6; OUT is not valid while BUSY is high |

| edge | cycles from the controller raising REFRESH | SHORT | BUSY | evaluation 10 ns later | packet |
|---|---|---|---|---|---|
| E0 | 1 | rises | rises | discarded | |
| E1 | 2 | high | high | counted | |
| E2 to E4 | 3 to 5 | high | high | counted | |
| E5 | 6 | falls | high | valid, inputs released | one fine packet if the four counted decisions agree |
| E6 | 7 | low | falls | valid | |

The decisions read at E2 to E5 are those of the evaluations after E1 to E4. OUT is valid again 7 cycles plus the clock-to-output delay after REFRESH rose, 142 ns at slow. The rule of four agreeing decisions was chosen on the loop model (doc/refresh.md): at fast, with windows every 2500 cycles and 330 uV of noise, it held the residual at 0.48 mV (99.9th percentile over a simulated second), where a majority of four held 0.62 mV. With the preset switches' leakage the model bench of this run gives 0.54 mV at fast for the chosen rule, and the largest spacing that holds 0.75 mV there fell from 25000 to 6300 cycles.

The refresh bench calibrates the whole channel with the analog part extracted and the seeded noise in the loop, from power-up with the preset, then steps VCAL to +2.5 mV and later to -2.5 mV. After each step, windows of 6 cycles every 10 cycles alternate with 4 evaluations at levels of 2 to 100 mV relative to VCAL, and a ramp with the noise off finds the trip point. Every evaluation made with BUSY low is judged against the sources relative to VCAL. The figures below come from the refresh bench of the same sign-off run.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| trip point less VCAL after the +2.5 mV step (mV) | -0.01 | -0.16 | -0.01 | within 0.75 (own row) |
| trip point less VCAL after the step to -2.5 mV (mV) | -0.01 | -0.01 | -0.16 | within 0.75 (own row) |
| fine packets applied after the +2.5 mV step, down and up | 11, 0 | 11, 1 | 12, 0 | |
| fine packets applied after the step to -2.5 mV, down and up | 0, 22 | 0, 21 | 0, 23 | |
| windows until the first without a correcting packet, after each step | 12, 21 | 12, 21 | 12, 21 | |
| detect errors, 204 evaluations with BUSY low | 0 | 0 | 0 | 0 (own row) |

The ramp moves 0.15 mV a cycle, so the trip points are resolved to 0.075 mV. A refresh that applies no packet would leave the trip point 2.5 mV from VCAL after the first step. The planted fault refresh_no_packet is judged on the shorter wake bench, whose window after the last wake must apply a packet (row wake_refresh_window_typical).

![Refresh after VCAL steps](refresh.png)

## Sleep

The controller raises SLEEP, synchronous to CLK, while it needs no decision for a while, for example from a zero crossing to the next low-side on-time in discontinuous conduction. SLEEP is honoured after DONE and while EN is low, and ignored during a calibration. The trim stays on Ch.

| edge | SLEEP sampled | bias, latch, pump | vmid | BUSY | OUT |
|---|---|---|---|---|---|
| S0 | high | IREF path opens, pbias to VDD, latch held in reset | isolated from its divider | rises | held |
| S0 + 1 to W0 - 1 | high | off, sequencer clock gated | held | high | held |
| W0 | low | bias restarts from the collapsed pin | held | high | evaluations resume at W0 + 10 ns |
| W0 + 2 | any | running | joined to its divider | high | |
| W0 + 4 | any | running | | falls | valid, from the evaluation 10 ns before |

SLEEP sampled high in the wake returns the channel to sleep. A REFRESH held high through a sleep or a wake opens a window at the edge after BUSY falls. CLK may stop, low, in sleep. The chip's IREF sink must tolerate its output falling to 0 V while the channel sleeps.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| supply current of the macro asleep, CLK running at 50 MHz (uA) | 0.87 | 0.78 | 2.25 | at most 5, at tt |
| supply current of the macro asleep, CLK stopped (uA) | 0.014 | 0.024 | 1.32 | at most 0.5, at tt |
| supply current of the analog part asleep, CLK running (uA) | 0.007 | 0.000 | 1.24 | at most 0.5, at tt (own row) |
| edges from W0 to BUSY falling | 4 | 4 | 4 | at most 4 |
| wrong evaluations after four wakes, of 35 judged from the first one on | 0 | 0 | 0 | 0 |
| trip point shift after 1 us asleep, CLK running (mV) | 0.00 | 0.00 | 0.00 | within 0.3 |
| trip point shift after 20 us asleep, CLK stopped (mV) | 0.10 | 0.00 | 0.00 | within 0.3 |
| pbias back within 5 mV after POWER_DOWN falls (ns) | 20.4 | 15.6 | 24.0 | |
| charge drawn over the 4 wake cycles (pC) | 19.8 | 17.0 | 21.5 | |
| mean current in the light-load pattern (uA) | 22.0 | 19.5 | 23.6 | |
| held residual with a window every 800 cycles, 99.9th percentile over a second (mV) | 0.47 | 0.47 | 0.48 | at most 0.75, at fast (own row), model |

The macro's figures come from its sleep bench on zcd_macro extracted whole, with the routed sequencer's standard cells: tt in the sign-off run, slow and fast from `make sleep-corners` (doc/sleep.md). The analog part's current, the wake and the trip points come from the wake bench of the sign-off run on the whole channel, calibrated and with the seeded noise in the loop. Each wake holds its input (+2, -2, +100 or -100 mV) from before W0, and every evaluation that OUT presents while BUSY is low is judged. The trip points are found on ramps of 0.1 mV a cycle with the noise off, so a shift reads 0 or 0.1 mV. The light-load pattern is awake for the wake's 4 cycles and 12 detection cycles of every 200, with a refresh window of 7 cycles in every fourth wake (a 250 kHz burst); it is composed from the bench's wake charge, detection current and sleep current, with the window's cycles at the detection current. The model's figure assumes a window every fourth wake and no other packet.

![Supply current through sleep and wake](sleep.png)

## Power and noise

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| supply power at 50 MHz, detecting, pulse line at rest (uW) | 149 | 128 | 174 | at most 300, at tt (own row 150) |
| pump supply current, pulse line running, and at rest (uA) | 33.0, 0.013 | 29.6, 0.002 | 40.3, 0.88 | |
| preamplifier input-referred noise, estimate (uV rms) | 202 | 149 | 258 | |
| input switches' share (uV rms) | 86 | 70 | 101 | |
| load resistors' share of the preamplifier noise power (%) | 27 | 21 | 32 | |
| latch input-referred noise at its own input, estimate (uV rms) | 202 | 137 | 281 | |
| total at the channel input, estimate (uV rms) | 230 | 168 | 305 | |

The sequencer's own power is not included in these rows. The macro's sleep bench, with the routed sequencer's standard cells, gives 427 uW for the whole macro in detection at tt, because the sequencer's clock tree and flops run in every awake cycle; signoff/pending lists it against the specification's 300 uW. The pump's delay line, resized for its drawn wiring, draws 33 uA at tt while it runs, and PUMP_EN stops it whenever no packet can come, so in detection after DONE the pump draws only its leakage (0.88 uA at fast, 85 C). The power in detection fell from 191 uW at tt in the run of commit 87d5c02, where the line ran every cycle. The pump figures come from the pump bench on the extracted pump. The total noise is the root sum of the preamplifier, the switches and the latch divided by the preamplifier gain (2.8, 3.8 and 2.2).

## Layout and macro

The channel is delivered as one macro, zcd_macro, which holds the analog part (zcd_analog: the five drawn blocks and the routes between them) and the routed sequencer side by side. Its GDS and LEF are built by `make macro` into build/layout.

| cell | size (um) | DRC errors, KLayout and Magic | LVS |
|---|---|---|---|
| zcd_inswitch | 6.5 x 7.9 | 0, 0 | match |
| zcd_preamp | 28.2 x 97.0 | 0, 0 | match |
| zcd_latch | 13.4 x 40.7 | 0, 0 | match |
| zcd_pump | 162.2 x 89.4 | 0, 0 | match |
| zcd_bias | 24.1 x 16.6 | 0, 0 | match |
| zcd_analog | 204.3 x 164.2 | 0, 0 | match |
| zcd_macro | 291.0 x 172.0 | 0, 0 | match, standard cells included |

The preamplifier stands left of the pump with its trim inputs level with the holding array. vh and vmid leave it side by side on metal 4, below the pump's logic row and with no CLK route within 30 um, and outp and outn climb to the latch above it as mirror images. The input switches sit below it on the same axis. IREF and nbias reach the pump from above its logic row and drop straight onto their straps. The sequencer stands right of the pump, level with the pump's steering, PRESET and PUMP_EN inputs.

| pin | edge | layer |
|---|---|---|
| INP, VCAL, INN | bottom | metal 4 |
| VL, VU | bottom | metal 2 |
| VDD, VSS, IREF, OUT, CLK | top | metal 5 (VDD), metal 4 |
| RST_N, EN, REFRESH, SLEEP, DONE, FAIL, BUSY | right | metal 3 |

The macro asks of the chip:

- CLK at 50 MHz, 50 % duty, one pin feeding both parts
- EN, REFRESH, SLEEP and RST_N (its release) within 2 ns after the rising CLK edge at the pin, and held to the next edge
- at most 10 fF on DONE, FAIL and BUSY, which are valid 5 ns after the rising edge, and at most 20 fF on OUT
- IREF sunk at 10 uA by a sink that tolerates 0 V at its output, VU and VL from references at 0.6 V and 0.2 V

Inside the macro the sequencer's outputs to the analog part are timed by the flow at the loads that the drawn routes put on them (UP, DN, UPF, DNF at most 20 fF, PRESET and PUMP_EN at most 25 fF, POWER_DOWN and HOLD_MID at most 50 fF, SHORT at most 35 fF), which rows steering_load_margin, control_load_margin, sleep_load_margin and short_load_margin hold on the extracted macro. PRESET, PUMP_EN, POWER_DOWN and HOLD_MID leave the analog part at its right edge, level with the sequencer's pins, and stay inside the macro. POWER_DOWN climbs the analog part's right edge and crosses its top to the bias and the latch.

![Analog part](zcd_analog.png)

![Macro](zcd_macro.png)

![Input switches](zcd_inswitch.png)

![Preamplifier](zcd_preamp.png)

![Latch](zcd_latch.png)

![Pump](zcd_pump.png)

![Bias mirror](zcd_bias.png)

## Stability and start-up

The channel holds no feedback amplifier, and its only bias is the IREF mirror, which the chip's reference current drives. No stability or start-up row therefore applies. The convergence of the calibration loop is shown by the cycles-to-done and residual rows.
