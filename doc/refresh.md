# Refresh windows on the loop model

After a calibration ends in DONE without FAIL, the controller can raise REFRESH and the channel re-trims itself in short windows. A window opens at E0 with the inputs shorted to VCAL. The evaluation after E0 is discarded, and the next D evaluations (read at E2 to E(D+1)) are counted with no packet. At E(D+1) one fine packet is applied if at least A of the D decisions agree, in the direction that corrects them. A window takes 2 + D cycles. Unanimity is A = D and a majority is A = floor(D/2) + 1, so for D = 2 the two rules are the same.

We chose D and A on the loop model before the sequencer is written. The chosen pair is held in model/refresh.py as REFRESH_DECISIONS and REFRESH_AGREE, and the sequencer's RefreshDecisions and RefreshAgree are set to them.

## Model

model/refresh.py runs complete windows on many lanes at once from the fitted LoopParameters. Between packet edges the held vh moves by leak / hold_capacitance every cycle, the window's own cycles included. Every decision sees the residual at its evaluation plus a fresh normal draw of the noise. A packet is the fine packet of the calibration model (fine_ratio, fine_injection), so away from vmid the up and down steps differ as they do on Ch. Each lane starts where a calibration on zcd_model.run left it, from an offset drawn uniformly across +-20 mV with the same noise.

The held residual of an interval between two packet edges is the larger of its two ends, because leakage moves it linearly. Three figures are taken:

- Held p99.9 is the 99.9th percentile of the held residual over every interval of a simulated second (5e7 cycles), over all lanes.
- Largest spacing is the largest N on the R10 grid from 2500 to 1,000,000 cycles whose held p99.9 is within 0.75 mV, with every smaller grid point holding too. The search stops at the first point that fails.
- Windows to follow a step is the smallest k for which the held residual stays within 0.75 mV over the 20 intervals that follow window k (k = 0 is the moment of the step). Half the lanes step by +2.5 mV and half by -2.5 mV, with windows every 2500 cycles. We report the median and the 99th percentile over lanes.

Every figure uses 64 lanes and seed 11. The unit tests in tests/test_refresh_model.py check the window arithmetic against hand results.

## Comparison at fast

The parameters are those that the model bench fitted from `signoff sim signoff/zcd.toml model --corner fast` on the working tree at commit 572f38a, with the preamplifier, latch and pump extracted. Fast is the corner that matters, because its fitted leakage (-1.15 pA on 1.20 pF) moves the input-referred offset by 0.187 mV/ms. At tt and slow it is below 0.001 mV/ms. The table below is the fast part of doc/refresh_levers.md, which `make refresh-levers` writes from the three corners' model_params.json. All figures are model figures on extracted-block parameters.

| D | A | rule | window (cycles) | held p99.9 at 2500 cycles, 330 / 306 uV (mV) | largest spacing, 330 / 306 uV (cycles) | windows to follow 2.5 mV, median / p99 |
|---|---|---|---|---|---|---|
| 2 | 2 | unanimous, also majority | 4 | 0.660 / 0.640 | 16000 / 20000 | 9 / 19 |
| 3 | 3 | unanimous | 5 | 0.545 / 0.530 | 25000 / 25000 | 9 / 19 |
| 3 | 2 | majority | 5 | 0.744 / 0.720 | 3150 / 8000 | 9 / 21 |
| 4 | 4 | unanimous | 6 | 0.478 / 0.467 | 25000 / 25000 | 9 / 19 |
| 4 | 3 | majority | 6 | 0.618 / 0.598 | 25000 / 25000 | 9 / 19 |
| 6 | 6 | unanimous | 8 | 0.410 / 0.396 | 20000 / 20000 | 9 / 19 |
| 6 | 4 | majority | 8 | 0.586 / 0.570 | 25000 / 25000 | 9 / 19 |

330 uV is the refresh bench's seeded noise and 306 uV is the corner's own estimate.

- A 2.5 mV step is many noise sigmas, so every rule applies a packet in every window until the residual is within about 1 mV. The windows needed are the same for every D. The 99th percentile is set by the lanes trimmed near the ends of the range, where the packet towards the nearer rail is about half the step at vmid.
- A majority moves the trim at balance far more often than unanimity (2 x 5/16 against 2 x 1/16 per window at D = 4). The held residual is 0.13 to 0.20 mV worse at every D, and at D = 3 it lies at the limit.
- Unanimity improves the held residual with D, from 0.66 mV at D = 2 to 0.41 mV at D = 6. Beyond D = 4 the gain is 0.07 mV for two more cycles a window, and the largest spacing falls to 20000 cycles because six agreeing decisions come less often against the leakage.
- The largest spacing at fast is set by leakage. At 25000 cycles the held p99.9 is 0.746 mV and 31500 cycles fails, so the true limit lies close to 25000 cycles and another seed can give 20000. At tt and slow every unanimous rule holds up to the top of the grid.

## Choice

We keep D = 4 with a unanimous rule (A = 4), the first estimate of the architecture. It holds the residual at 0.48 mV at fast with the bench noise, 0.27 mV inside the 0.75 mV stretch, in a 6-cycle window. D = 3 saves one cycle but leaves only 0.20 mV of margin, and D = 6 buys 0.07 mV for 8-cycle windows that fit less often into the idle time of discontinuous conduction. The controller then holds REFRESH for 7 cycles plus the clock-to-output delay of the channel, as the architecture gives.

Note that the model draws white noise for every decision. The .noise estimate contains a 1/f part that is not fresh from one cycle to the next on silicon, so four decisions agree by chance more often than the model says. The held residual of the model is therefore optimistic, and the refresh bench on the extracted channel is the check of it.

## Model bench figures

The model bench (model/bench.py) prints three more figures at every corner from that corner's fitted parameters, with D = 4, A = 4 and the bench's 330 uV. They were computed with refresh.bench_figures on the same three parameter files. The model bench itself, run as `signoff sim signoff/zcd.toml model --corner fast` on commit 6dfe88c, printed the same fast figures (0.478 mV, 25000 cycles, 9 windows).

| figure | tt | slow | fast |
|---|---|---|---|
| refresh_p999_mv, windows every 2500 cycles (mV) | 0.470 | 0.467 | 0.478 |
| refresh_max_spacing (cycles) | 1000000 | 1000000 | 25000 |
| refresh_step_windows, median | 8 | 8 | 9 |

A refresh_max_spacing of 1000000 is the top of the grid, so it reads as at least that. The three figures take about 4 s of CPU a corner.

The sequencer takes RefreshDecisions = 4 and RefreshAgree = 4 as its defaults. On transistors the refresh bench (benches/refresh.sp, whole channel with the preamplifier, latch and pump extracted and 330 uV of seeded noise) brought the trip point within 0.16 mV of VCAL after steps of +2.5 mV and then to -2.5 mV at tt, slow and fast. doc/datasheet.md gives its figures and the run that made them. That bench cannot show the held residual over a second, which stays a model figure.
