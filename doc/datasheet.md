# amity-null datasheet

amity-null is a clocked zero-current-detect comparator with a self-calibrated input offset. A start-up calibration steers charge packets onto a 64-unit holding capacitor, whose voltage drives a trim pair in the preamplifier, until the comparator dithers about its own trip point. Coarse packets approach the balance, and a fine pair of about a third of the step holds it from the first reversal on. The trim is then held with the clock running or stopped.

Figures come from the sign-off run of `bash .ci/run` on commit 87d5c02 in a clean clone (signoff run on every configuration in signoff/, SIGNOFF PASS) unless a line names another. The channel is simulated from the drawn analog part, zcd_analog, extracted whole with the routes between its five blocks, and from the sequencer's d_cosim model at the delays that the routed sequencer meets at the macro's extracted loads. Noise figures are estimates from .noise, since ngspice's devices are silent in transient. The calibrate and trim benches inject a seeded input noise of 0.33 mV rms, the largest of the three corners' estimates, once a cycle and in series with both INP and VCAL, so it reaches the preamplifier in both phases. The calibrate bench finds the trip point after calibration on a ramp of 0.1 mV a cycle with the noise off, so residuals are resolved to 0.05 mV; the offset bench finds the untrimmed trip point on a ramp of 2 mV a cycle and then on one of 0.1 mV a cycle around it.

## Pins

The pins are listed in the order of the subcircuit zcd_channel (spice/zcd_channel.spice), which the symbol views/zcd_channel.sym and the model views/zcd_channel.sv follow.

| pin | direction | description |
|---|---|---|
| INP | analog in | blanked switch node, -100 to +100 mV while sensing |
| INN | analog in | power ground reference, 0 V |
| VCAL | analog in | calibration reference, tied to INN in use (an offset here sets the trip point) |
| CLK | digital in | 50 MHz, 50 % duty |
| IREF | analog in | 10 uA reference current sunk by the chip |
| VU | analog in | upper pump rail from a reference, 0.6 V |
| VL | analog in | lower pump rail from a reference, 0.2 V |
| RST_N | digital in | asynchronous reset, active low |
| EN | digital in | a rising EN starts calibration |
| REFRESH | digital in | synchronous to CLK, high while the controller does not need OUT, which requests refresh windows after DONE without FAIL |
| OUT | digital out | 1 when INP > INN |
| DONE | digital out | calibration finished |
| FAIL | digital out | calibration finished without dither |
| BUSY | digital out | high from the edge that opens a refresh window until the first evaluation after it has been latched (OUT is not valid while BUSY is high) |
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
| untrimmed trip point, no mismatch (mV) | -0.18 | -0.10 | 0.06 | extracted |
| untrimmed offset sigma, 20 mismatch samples (mV) | 4.23 | | | extracted |
| residual offset after calibration, no mismatch (mV) | 0.30 | 0.20 | 0.20 | extracted |
| residual offset, 20 mismatch samples: worst, rms (mV) | 0.70, 0.27 | | | extracted |
| residual offset, 10,000 offsets across +-20 mV: 99th, 99.9th percentile, worst (mV) | 0.54, 0.71, 0.82 | 0.46, 0.59, 0.67 | 0.62, 0.79, 0.99 | model |

The 10,000-sample line comes from the model bench of the same run, which fits the loop model from the extracted blocks at each corner and draws each calibration's noise from that corner's own estimate (230, 168 and 304 uV rms). It found no failed calibration and at most 138 cycles, which bounds the model's rate of calibrations beyond 1.5 mV below 3.0e-4 at 95 % confidence. doc/residual.md compares the fine pair with the other levers.

![Trip point before and after calibration](offset_trim.png)

## Calibration

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| cycles from EN to DONE, no mismatch | 88 | 87 | 88 | at most 200 |
| cycles from EN to DONE, 20 mismatch samples | 77 to 105 | | | at most 200 |
| largest offset calibrated out from Ch = 0 V within 200 cycles, above and below the trip point (mV) | | 32.4, 26.9 | | at least 20, at slow |
| cycles to calibrate it, above and below | | 114, 188 | | at most 200 |
| trim gain Gt at vh = vmid | 0.197 | 0.194 | 0.194 | |
| packet ratio Ch / Cu, with parasitics | 59.6 | 60.0 | 59.2 | at least 55 |
| fine packet ratio Ch / Cuf, with parasitics | 167.4 | 166.0 | 167.3 | at least 150 |
| model cycles-to-done against transistors (%) | 0.0 | 2.3 | 0.0 | at most 15 |

The trim range is searched by calibrating the whole channel from Ch = 0 V against VCAL set beyond the untrimmed trip point, then ramping the input 1.5 mV either side of VCAL. A target counts as calibrated out when DONE comes without FAIL within 200 cycles and the trip point lies on that ramp. Three targets a side (23, 27 and 31 mV) run in parallel, then the three 1 mV steps above the largest one reached, so each end is found to 1 mV. At slow the search reached +33 mV (a trip point 32.4 mV above the untrimmed one, in 114 cycles) and failed one step further, and reached -27 mV (26.9 mV, in 188 cycles) and failed one step further. The lower end takes longer because its balance lies with vh above vmid, which every up packet approaches from 0 V by only 1/61 of the shrinking distance to VU. These figures come from the trim range bench of the same sign-off run.

![Calibration from power-up](calibration.png)

## Detection and timing

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| detect errors, 41 decisions of +-2 to +-100 mV, OUT sampled in both clock phases | 0 | 0 | 0 | 0 |
| clock-to-output delay at 2 mV overdrive, rising and falling OUT (ns) | 1.21, 1.32 | 2.04, 2.21 | 0.90, 0.99 | at most 3 |
| sequencer outputs at the pump, from CLK rising, as simulated (ns) | 1.20 | 2.30 | 0.95 | |
| routed sequencer's delay from the CLK pin to UP, DN, UPF, DNF or SHORT, at the macro's loads (ns) | 0.99 | 2.05 | 0.67 | |
| dump switch closes, from CLK rising (ns) | 2.59 | 3.82 | 1.98 | |
| dump gate opens after its steering input arrives (ns) | 1.39 | 1.53 | 1.03 | at least 0.3 |
| dump switch opens, from CLK rising (ns) | 3.38 | 5.02 | 2.57 | before CLK falls (10 ns) |

The routed sequencer is timed from the CLK pin against the delay that the channel's d_cosim model uses at each corner (2.3, 1.2 and 0.95 ns), with the loads that the macro's drawn routes and the gates they drive put on its outputs (20 fF on UP, DN, UPF and DNF and 35 fF on SHORT, against 15.5 and 29.7 fF extracted). It meets them with 0.115 ns of setup slack and 0.183 ns of hold slack, with no routing violation. Its slow corner is timed with the largest wire RC and its fast corner with the least. The clock-to-output delay is longer than the schematic's (0.86, 1.33 and 0.66 ns), mostly from the latch's own wiring on sp, sn, xp and xn and the drawn OUT route across the analog part.

## Hold

| figure | tt | fast | limit |
|---|---|---|---|
| hold node leakage, pump idle, clock stopped (pA) | 0.0049 | 1.15 | |
| input-referred drift over 100 us (mV) | | 0.019 | at most 1, at fast |
| input-referred drift over 1 ms (mV) | | 0.19 | stretch, at most 1 |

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

The decisions read at E2 to E5 are those of the evaluations after E1 to E4. OUT is valid again 7 cycles plus the clock-to-output delay after REFRESH rose, 142 ns at slow. The rule of four agreeing decisions was chosen on the loop model (doc/refresh.md): at fast, with windows every 2500 cycles and 330 uV of noise, it holds the residual at 0.48 mV (99.9th percentile over a simulated second), where a majority of four holds 0.62 mV.

The refresh bench calibrates the whole channel with the analog part extracted and the seeded noise in the loop, from Ch preset at vmid so that the calibration takes 23 cycles (the calibrate bench covers the start from 0 V), then steps VCAL to +2.5 mV and later to -2.5 mV. After each step, windows of 6 cycles every 10 cycles alternate with 4 evaluations at levels of 2 to 100 mV relative to VCAL, and a ramp with the noise off finds the trip point. Every evaluation made with BUSY low is judged against the sources relative to VCAL. The figures below come from the refresh bench of the same sign-off run.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| trip point less VCAL after the +2.5 mV step (mV) | -0.16 | -0.16 | -0.01 | within 0.75 (own row) |
| trip point less VCAL after the step to -2.5 mV (mV) | -0.01 | -0.01 | 0.14 | within 0.75 (own row) |
| fine packets applied after the +2.5 mV step, down and up | 12, 0 | 12, 0 | 12, 0 | |
| fine packets applied after the step to -2.5 mV, down and up | 1, 22 | 1, 22 | 0, 21 | |
| windows until the first without a correcting packet, after each step | 12, 20 | 12, 20 | 12, 20 | |
| detect errors, 204 evaluations with BUSY low | 0 | 0 | 0 | 0 (own row) |

The ramp moves 0.15 mV a cycle, so the trip points are resolved to 0.075 mV. A refresh that applies no packet leaves the trip point 2.9 mV from VCAL after the first step (the planted fault refresh_no_packet in the same sign-off run), so the row catches it.

![Refresh after VCAL steps](refresh.png)

## Power and noise

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| supply power at 50 MHz, detecting (uW) | 191 | 162 | 230 | at most 300, at tt |
| preamplifier input-referred noise, estimate (uV rms) | 202 | 149 | 258 | |
| input switches' share (uV rms) | 86 | 70 | 101 | |
| load resistors' share of the preamplifier noise power (%) | 27 | 21 | 32 | |
| latch input-referred noise at its own input, estimate (uV rms) | 202 | 137 | 281 | |
| total at the channel input, estimate (uV rms) | 230 | 168 | 305 | |

The sequencer's own power is not included. The pump's delay line, resized for its drawn wiring, draws 33 uA at tt against 13 uA as first designed, which raises the power from 159 uW on the schematic. The total noise is the root sum of the preamplifier, the switches and the latch divided by the preamplifier gain (2.8, 3.8 and 2.2).

## Layout and macro

The channel is delivered as one macro, zcd_macro, which holds the analog part (zcd_analog: the five drawn blocks and the routes between them) and the routed sequencer side by side. Its GDS and LEF are built by `make macro` into build/layout.

| cell | size (um) | DRC errors, KLayout and Magic | LVS |
|---|---|---|---|
| zcd_inswitch | 6.5 x 7.9 | 0, 0 | match |
| zcd_preamp | 28.2 x 97.0 | 0, 0 | match |
| zcd_latch | 13.4 x 40.7 | 0, 0 | match |
| zcd_pump | 162.2 x 89.4 | 0, 0 | match |
| zcd_bias | 11.8 x 10.3 | 0, 0 | match |
| zcd_analog | 204.3 x 164.2 | 0, 0 | match |
| zcd_macro | 291.0 x 172.0 | 0, 0 | match, standard cells included |

The preamplifier stands left of the pump with its trim inputs level with the holding array. vh and vmid leave it side by side on metal 4, below the pump's logic row and with no CLK route within 30 um, and outp and outn climb to the latch above it as mirror images. The input switches sit below it on the same axis. IREF and nbias reach the pump from above its logic row and drop straight onto their straps. The sequencer stands right of the pump, level with the pump's steering inputs.

| pin | edge | layer |
|---|---|---|
| INP, VCAL, INN | bottom | metal 4 |
| VL, VU | bottom | metal 2 |
| VDD, VSS, IREF, OUT, CLK | top | metal 5 (VDD), metal 4 |
| RST_N, EN, REFRESH, DONE, FAIL, BUSY | right | metal 3 |

The macro asks of the chip:

- CLK at 50 MHz, 50 % duty, one pin feeding both parts
- EN, REFRESH and RST_N (its release) within 2 ns after the rising CLK edge at the pin, and held to the next edge
- at most 10 fF on DONE, FAIL and BUSY, which are valid 5 ns after the rising edge, and at most 20 fF on OUT
- IREF sunk at 10 uA, VU and VL from references at 0.6 V and 0.2 V

Inside the macro the sequencer's outputs to the pump are timed by the flow at the loads that the drawn routes put on them (UP, DN, UPF, DNF at most 20 fF, SHORT at most 35 fF), which row steering_load_margin and short_load_margin hold on the extracted macro.

![Analog part](zcd_analog.png)

![Macro](zcd_macro.png)

![Input switches](zcd_inswitch.png)

![Preamplifier](zcd_preamp.png)

![Latch](zcd_latch.png)

![Pump](zcd_pump.png)

![Bias mirror](zcd_bias.png)

## Stability and start-up

The channel holds no feedback amplifier, and its only bias is the IREF mirror, which the chip's reference current drives. No stability or start-up row therefore applies. The convergence of the calibration loop is shown by the cycles-to-done and residual rows.
