# amity-null datasheet

amity-null is a clocked zero-current-detect comparator with a self-calibrated input offset. A start-up calibration steers charge packets onto a 64-unit holding capacitor, whose voltage drives a trim pair in the preamplifier, until the comparator dithers about its own trip point. Coarse packets approach the balance, and a fine pair of a third of the step holds it from the first reversal on. The trim is then held with the clock running or stopped.

Figures come from the sign-off run of `make test` on commit 0f85928 in a clean clone (signoff run signoff/zcd.toml, SIGNOFF PASS) unless a line names another. Every block is simulated as a schematic with estimated wire loads, because no layout is drawn yet. Noise figures are estimates from .noise, since ngspice's devices are silent in transient. The calibrate and trim benches inject a seeded input noise of 0.33 mV rms, the largest of the three corners' estimates, once a cycle and in series with both INP and VCAL, so it reaches the preamplifier in both phases.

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
| untrimmed trip point, no mismatch (mV) | -0.02 | -0.02 | -0.02 | schematic |
| untrimmed offset sigma, 20 mismatch samples (mV) | 3.90 | | | schematic |
| residual offset after calibration, no mismatch (mV) | 0.15 | 0.30 | 0.25 | schematic |
| residual offset, 20 mismatch samples: worst, rms (mV) | 0.50, 0.22 | | | schematic |
| residual offset, 10,000 offsets across +-20 mV: 99th, 99.9th percentile, worst (mV) | 0.51, 0.67, 0.72 | 0.46, 0.61, 0.73 | 0.58, 0.78, 0.88 | model |

The 10,000-sample lines come from the model bench of the same run, which fits the loop model at each corner and draws each calibration's noise from that corner's own estimate (247, 180 and 327 uV rms). It found no failed calibration and at most 142 cycles, which bounds the model's rate of calibrations beyond 1.5 mV below 3.0e-4 at 95 % confidence. doc/residual.md compares the fine pair with the other levers.

![Trip point before and after calibration](offset_trim.png)

## Calibration

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| cycles from EN to DONE, no mismatch | 88 | 90 | 87 | at most 200 |
| cycles from EN to DONE, 20 mismatch samples | 82 to 107 | | | at most 200 |
| offset calibrated out from Ch = 0 V, VCAL 22 mV above and below the trip point (mV) | | 21.58, 21.82 | | at least 20, at slow |
| cycles to calibrate it, above and below | | 60, 152 | | at most 200 |
| trim pair's full range at vh = VU and VL (mV) | -35.2, +35.3 | -32.0, +32.4 | -36.1, +35.6 | |
| trim gain Gt at vh = vmid | 0.197 | 0.194 | 0.194 | |
| packet ratio Ch / Cu, with parasitics | 60.5 | 60.7 | 60.2 | at least 55 |
| fine packet ratio Ch / Cuf, with parasitics | 191.7 | 185.5 | 197.6 | at least 150 |
| model cycles-to-done against transistors (%) | 1.1 | 0.0 | 1.1 | at most 15 |

The trim range is measured by calibrating the whole channel from Ch = 0 V against VCAL 22 mV either side of the untrimmed trip point, then ramping the input. A figure is printed only where DONE came without FAIL within 200 cycles, so 21.58 and 21.82 mV are the 22 mV targets reached, not the limits of the range. The trim pair itself reaches about +-32 mV at slow.

![Calibration from power-up](calibration.png)

## Detection and timing

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| detect errors, 41 decisions of +-2 to +-100 mV, OUT sampled in both clock phases | 0 | 0 | 0 | 0 |
| clock-to-output delay at 2 mV overdrive, rising and falling OUT (ns) | 0.80, 0.86 | 1.25, 1.33 | 0.61, 0.66 | at most 3 |
| sequencer outputs at the pump, from CLK rising, as simulated (ns) | 1.20 | 2.10 | 0.95 | |
| routed sequencer's delay from the CLK pin to UP, DN, UPF, DNF or SHORT (ns) | 0.88 | 1.77 | 0.61 | |
| dump switch closes, from CLK rising (ns) | 2.57 | 3.77 | 2.09 | |
| dump gate opens after its steering input arrives (ns) | 1.37 | 1.67 | 1.14 | at least 0.3 |
| dump switch opens, from CLK rising (ns) | 3.59 | 5.35 | 2.92 | before CLK falls (10 ns) |

The routed sequencer is timed from the CLK pin against the delay that the channel's d_cosim model uses at each corner (2.1, 1.2 and 0.95 ns). It meets them with 0.218 ns of setup slack and 0.217 ns of hold slack, with no routing violation. Its slow corner is timed with the largest wire RC and its fast corner with the least.

## Hold

| figure | tt | fast | limit |
|---|---|---|---|
| hold node leakage, pump idle, clock stopped (pA) | 0.0049 | 1.15 | |
| input-referred drift over 100 us (mV) | | 0.021 | at most 1, at fast |
| input-referred drift over 1 ms (mV) | | 0.21 | stretch, at most 1 |

## Power and noise

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| supply power at 50 MHz, detecting (uW) | 159 | 137 | 190 | at most 300, at tt |
| preamplifier input-referred noise, estimate (uV rms) | 215 | 159 | 276 | |
| input switches' share (uV rms) | 91 | 75 | 108 | |
| load resistors' share of the preamplifier noise power (%) | 27 | 21 | 32 | |
| latch input-referred noise at its own input, estimate (uV rms) | 224 | 153 | 312 | |
| total at the channel input, estimate (uV rms) | 247 | 180 | 327 | |

The sequencer's own power is not included. The total noise is the root sum of the preamplifier, the switches and the latch divided by the preamplifier gain (2.8, 3.8 and 2.2).

## Stability and start-up

The channel holds no feedback amplifier, and its only bias is the IREF mirror, which the chip's reference current drives. No stability or start-up row therefore applies. The convergence of the calibration loop is shown by the cycles-to-done and residual rows.

## Open items

- No block is drawn yet, so residual offset, delay and hold drift, which the specification takes on extracted transistors, are met on the schematic only.
