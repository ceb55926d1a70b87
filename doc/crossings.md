# Crossings of the corners

The corners of the sign-off pair slow process with cold and low supply, and fast process
with heat and high supply. We ran the calibrate and delay benches once where the
specification's ranges cross, with the preamplifier, latch and pump extracted from their
layouts and the seeded noise in the loop. The figures come from `make crossings` on commit
b00f2a9, outside CI. Every run ended without an ngspice error, and none missed a row.

| crossing | detect errors | cycles to DONE | residual (mV) | delay, rising and falling OUT (ns) | power (uW) |
|---|---|---|---|---|---|
| ss, 1.62 V, 85 C | 0 | 88 | 0.15 | 1.59, 1.77 | 165 |
| ff, 1.98 V, -40 C | 0 | 87 | 0.40 | 0.81, 0.89 | 215 |
| ss, 1.98 V, -40 C | 0 | 88 | 0.05 | 1.07, 1.19 | 214 |

- The sequencer's delay in d_cosim follows the supply, so the ss, 1.98 V run takes the fast
  corner's 0.95 ns. The dump of an ss pump opens later than an ff one, so the lead over the
  steering inputs grows there.
- The 1.5 mV and 3 ns rows hold at every crossing with room to spare. The largest residual,
  0.40 mV, is at ff and -40 C, where the latch integrates fastest.
