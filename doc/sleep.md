# Sleep current at every corner

The macro's sleep bench (benches/sleep.sp) runs on zcd_macro extracted whole, with the routed sequencer as its standard cells. Its setup alone takes ngspice about 5 minutes, so CI runs it at tt, where the sleep rows are limited, and `make sleep-corners` runs it at slow and fast. The bench powers up from 0 V, holds EN low, detects for three cycles, sleeps with CLK running, wakes, sleeps again and stops CLK low for 490 ns.

The slow and fast figures below come from `make sleep-corners` on commit 46b1fab. The macro, its layout and the bench are the same at commit 8eda53d, whose clean-clone CI run gives the tt column.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| sleep current, CLK running at 50 MHz (uA) | 0.87 | 0.78 | 2.25 | at most 5, at tt |
| sleep current, CLK stopped (uA) | 0.014 | 0.024 | 1.32 | at most 0.5, at tt |
| IREF pin in sleep (V) | 0.00002 | 0.00001 | 0.00002 | |
| charge of the 4 wake cycles (pC) | 19.8 | 17.0 | 21.5 | |
| power in detection, sequencer included (uW) | 427 | 343 | 466 | |
| light-load pattern, mean current (uA) | 22.0 | 19.5 | 23.6 | |

At fast, 85 C, the stopped current is leakage, and it is over the tt limit of 0.5 uA. Most of it is the analog part's: the channel's wake bench gives 1.25 uA for the analog part alone in sleep at fast. With CLK running, what CLK still switches (the sequencer's clock gate and the first gates in the latch and the pump) adds about 0.8 uA at slow and 0.9 uA at fast. The power in detection includes the sequencer's clock tree and flops, which run in every cycle while the channel is awake (signoff/pending).
