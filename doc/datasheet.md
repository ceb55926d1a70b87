# amity-null datasheet

amity-null is a clocked zero-current-detect comparator with a self-calibrated input offset. A start-up calibration steers charge packets onto a 64-unit holding capacitor, whose voltage drives a trim pair in the preamplifier, until the comparator dithers about its own trip point. The trim is then held with the clock running or stopped.

Figures come from the run of `make test` on commit 34c8adb (signoff run signoff/zcd.toml, SIGNOFF PASS) unless a line names another. Every block is simulated as a schematic with estimated wire loads, because no layout is drawn yet. Noise figures are estimates from .noise, since ngspice's devices are silent in transient. The calibrate bench injects a seeded input noise of 0.33 mV rms, the largest of the three corners' estimates, once a cycle.

## Conditions

| corner | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| slow | ss | 1.62 V | -40 C | high |
| fast | ff | 1.98 V | 85 C | low |

Bench conditions: 50 MHz clock with 100 ps edges through 50 Ohm, IREF 10 uA, VU 0.6 V and VL 0.2 V through 100 Ohm, INP and INN through 200 Ohm, OUT loaded with 20 fF, VCAL tied to INN.

## Offset before and after trim

| figure | tt | slow | fast | source |
|---|---|---|---|---|
| untrimmed trip point, no mismatch (mV) | -0.02 | -0.02 | -1.22 | schematic |
| untrimmed offset sigma, 20 mismatch samples (mV) | 4.16 | | | schematic |
| residual offset after calibration, no mismatch (mV) | 0.45 | 0.15 | 0.30 | schematic |
| residual offset, 20 mismatch samples, worst and sigma (mV) | 0.65, 0.37 | | | schematic |
| residual offset, 10,000 samples with a 4.16 mV offset sigma: sigma, 99th percentile, worst (mV) | 0.50, 1.06, 1.35 | | | model |
| residual, 1,000 noise draws at the corner's own offset, 99th percentile (mV) | 1.09 | 0.76 | 1.07 | model |

The 10,000-sample line is `make distribution` on the tt parameters that the model bench fitted in the same run. It found no failed calibration, no residual beyond 1.5 mV and at most 119 cycles, which bounds the model's failure rate below 3.0e-4 at 95 % confidence. The model's residual spread is wider than the transistors' because every decision carries the full noise estimate.

![Trip point before and after calibration](offset_trim.png)

## Calibration

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| cycles from EN to DONE, offset near zero | 88 | 88 | 87 | at most 200 |
| trim range reached from Ch = 0 V, up and down (mV) | | 22.06, 22.00 | | at least 20, at slow |
| cycles to reach it, up and down | | 61, 153 | | at most 200 |
| trim gain Gt at vh = vmid | 0.197 | 0.194 | 0.194 | |
| packet ratio Ch / Cu, with parasitics | 60.4 | 60.7 | 60.2 | |
| model cycles-to-done against transistors (%) | 1.1 | 1.1 | 1.1 | at most 15 |

The trim range is measured by calibrating the whole channel from Ch = 0 V against VCAL 22 mV either side of the trip point with Ch at vmid, then ramping the input. A figure is printed only where DONE came without FAIL within 200 cycles.

![Calibration from power-up](calibration.png)

## Detection and timing

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| detect errors, pattern of +-2 to +-100 mV, OUT sampled in both clock phases | 0 | 0 | 0 | 0 |
| clock-to-output delay at 2 mV overdrive, worst edge (ns) | 0.86 | 1.33 | 0.64 | at most 3 |
| dump switch closes, from CLK rising (ns) | 2.48 | 3.64 | 2.04 | after UP and DN (1.2 ns) |
| dump switch opens, from CLK rising (ns) | 3.45 | 5.16 | 2.82 | before CLK falls (10 ns) |

## Hold

| figure | tt | fast | limit |
|---|---|---|---|
| hold node leakage, pump idle, clock stopped (pA) | 0.0025 | 0.58 | |
| input-referred drift over 100 us (mV) | | 0.010 | at most 1, at fast |
| input-referred drift over 1 ms (mV) | | 0.10 | stretch, at most 1 |

## Power and noise

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| supply power at 50 MHz, detecting (uW) | 158 | 135 | 187 | at most 300, at tt |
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
- The routed sequencer meets its 1.2 ns output budget at the slow corner by 1 ps.
- The trip point without mismatch sits 1.2 mV low at fast. Calibration removes it, but the cause has not been traced.
