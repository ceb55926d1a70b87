# Residual offset with the noise in the loop

Once the bench noise reaches the preamplifier during calibration, the held trim is no longer
within the smaller step of the balance point. A noisy decision near balance can end the
dither a step early or late, so the residual is set by the step near balance (0.65 mV with
coarse packets) against the input noise (180 to 330 uV rms across the corners, an estimate
from .noise). With coarse packets only, the model put 5 to 9 % of calibrations above the
0.75 mV stretch, and four mismatch samples of the first channel at tt held 0.25 to 1.00 mV.

We compared the levers of the plan on the loop model before building one. Every lever ran
against the parameters that the model bench fitted at each corner, over 10,000 offsets drawn
uniformly across the +-20 mV trim range, each calibration with its own noise draws. The
tables are in residual_levers.md, written by `make levers` from the model bench's parameters
of the sign-off run on commit 0f85928 (`bash .ci/run` in a clean clone).

| lever | p99.9 at tt / slow / fast, own noise (mV) | share above 0.75 mV at fast | cycles, worst |
|---|---|---|---|
| coarse packets only (the first channel) | 1.18 / 0.98 / 1.33 | 8.6 % | 136 to 138 |
| preset of vh from VU and VL | 1.18 / 1.05 / 1.31 | 9.6 % | 70 to 71 |
| preset and a majority of 3 decisions a packet | 1.04 / 0.89 / 1.15 | 4.9 % | 112 to 113 |
| preset and a majority of 5 | 0.95 / 0.83 / 1.05 | 3.0 % | 149 to 155 |
| preset and a hold of the most balanced state | 6.45 / 6.20 / 6.86 | 72 % | 72 to 74 |
| fine packet pair from the first reversal (built) | 0.67 / 0.61 / 0.78 | 0.1 % | 138 to 142 |
| preset, fine pair and a majority of 3 | 0.56 / 0.49 / 0.62 | 0.0 % | 118 to 122 |

- The preset alone only shortens the approach. It frees cycles but leaves the step and the
  noise as they were.
- Majority voting needs the preset to fit the far end of the trim range within 200 cycles,
  and even a majority of 5 leaves 3 % of calibrations above the stretch at fast. The model's
  noise is white, so it overstates what averaging gains against the 1/f part on silicon.
- The balanced hold fails on this memory. The sequencer can only return to an earlier state
  by counting packets, and away from vmid an up and a down packet differ by up to 4 to 1, so a
  counted return lands several steps away from the state it left.
- The fine pair cuts the step near balance to about a third and needs no cycles beyond the
  coarse design. Adding the preset and voting to it gains 0.15 mV more at p99.9, at the price
  of two more switches on vh, a preset output and 20 cycles.

We built the fine pair alone: two quarter-area capacitors (Cuf, Clf) with their own charge and
dump switches, steered by the sequencer's UPF and DNF from the first reversal on. The two
switches' 1.5 fF bring the fine ratio to 186 to 198 rather than 256. On transistors the
residual on the schematic is at most 0.30 mV at the three corners and 0.50 mV over the 20 mismatch samples at
tt, with the bench's 330 uV rms at every corner, in the same run. With the three blocks drawn and
extracted (commit b00f2a9) it is at most 0.45 mV at the corners and 0.45 mV over the samples
(README, Results).

## Preset and vote windows

A calibration from Ch = 0 V spends most of its cycles on the approach to VL and beyond, and
the held state is the one that the dither leaves, so a noisy decision near balance still
sets the residual. Every calibration now starts from a preset of vh near vmid, taken in the
second shorted cycle from VU and VL through two resistor and switch paths, and the dither is
followed by K vote windows with the inputs still shorted. A vote window is the refresh
window's rule: four decisions are counted, and one fine packet is applied only if all four
agree. The last window's packet edge raises DONE.

The loop model (model/zcd_model.py) starts each calibration from the preset's landing point
and runs the same sequencer rules, the vote windows and their share of the step limit
included. We compared K on it before the sequencer was changed, with the command

```
python3 -m model.votes PARAMS_TT PARAMS_SLOW PARAMS_FAST
python3 -m model.votes --own-noise PARAMS_TT PARAMS_SLOW PARAMS_FAST
```

where each PARAMS file is the model_params.json that `signoff sim signoff/zcd.toml model`
fitted at that corner on commit 9884d25 (extracted blocks), with its preset set to the
landing point that the pump bench printed for the drawn pump with its preset paths
(`signoff run signoff/zcd_pump.toml`, extracted): -0.26, -1.16 and -2.33 mV from vmid at tt,
slow and fast. The residual is the 99.9th percentile over 10,000 offsets across +-20 mV,
and the cycles are the median and the largest of 200 noise draws at each offset.

| K | p99.9 at tt / slow / fast, 330 uV (mV) | p99.9, own noise (mV) | cycles at balance | cycles at +-20 mV, largest |
|---|---|---|---|---|
| 0 | 0.879 / 0.860 / 0.882 | 0.688 / 0.610 / 0.852 | 23 / 28 | 75 |
| 2 | 0.612 / 0.594 / 0.587 | 0.427 / 0.401 / 0.556 | 31 / 36 | 83 |
| 4 | 0.477 / 0.498 / 0.501 | 0.407 / 0.381 / 0.501 | 39 / 44 | 91 |
| 6 | 0.486 / 0.461 / 0.463 | 0.412 / 0.393 / 0.447 | 47 / 52 | 99 |
| 8 | 0.476 / 0.443 / 0.479 | 0.414 / 0.381 / 0.470 | 55 / 60 | 107 |

- The preset alone leaves the residual where the dither leaves it, and the approach to the
  ends of the +-20 mV range takes about 45 coarse packets instead of about 165 from 0 V at the lower end.
- Two windows remove most of the dither's noisy endings. Beyond four windows the 99.9th
  percentile stays near 0.45 to 0.49 mV, because a window at balance still applies a wrong
  packet now and then, and near the ends of the range the fine step towards the far rail is
  up to 0.36 mV.
- At fast, with its own noise of 304 uV, four windows hold 0.501 mV against the project's
  0.5 mV row. Six hold 0.447 mV.
- Eight windows take 55 cycles at balance (60 at worst), against the 60-cycle row.

We chose K = 6. It meets the 0.5 mV row at every corner with both noise levels, and it leaves
8 cycles at balance and about 20 at the ends of +-20 mV against the 60 and 120 cycle rows.
The model is the model_params of one commit with the landing points of another, so `make
votes` rewrites the same comparison into vote_windows.md from the model bench of the last
`make signoff`. doc/vote_windows.md was last written that way from the model bench of the
sign-off run of commit 8e426fe, with the drawn pump's own fit: six windows hold 0.44 mV at fast
with the corner's own noise, where four hold 0.48 mV, and the transistor calibrations took 47,
47 and 48 cycles at balance.
