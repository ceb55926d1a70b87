# amity-null

amity-null is a self-calibrating zero-current-detect (ZCD) comparator for the low-side switch of a synchronous buck, on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C). It compares the blanked switch node (INP) with power ground (INN) once per 50 MHz clock cycle and tells the controller when the inductor current has reversed. Its input offset is trimmed at start-up by a charge-packet analog memory, the flux capacitor: a minimum-size switch dumps a packet from Cu or Cl onto a holding capacitor Ch of 64 units, which moves the trim voltage vh a sixty-fifth of its distance toward VU or VL. vh drives an auxiliary trim pair in the preamplifier, and the comparator's own decisions steer the packets until the loop dithers. From the first reversal on, the packets come from a fine pair (Cuf and Clf, about a third of the coarse step), so the held trim is set by the fine step. Ch then holds the trim.

```
            +-----------+   inp_int  +-------------+ outp/outn +--------------+  dec
 INP -------| inswitch  |----------->|   preamp    |---------->|    latch     |-----+----> OUT
 INN -------| isolate,  |--inn_int-->| PMOS pair,  |           | StrongARM,   |     |
 VCAL ------| short     |            | R loads,    |           | NOR latch,   |     |
            +-----------+            | trim pair   |           | out buffer   |     |
                 ^ short             +-------------+           +--------------+     |
                 |                     ^ vh   ^ vmid  ^ pbias        ^ CLK          |
                 |                   +-------------------+   +------+               |
                 |                   |       pump        |<--| bias |<-- IREF       |
                 |        VU, VL --->| Cu, Cl, Ch = 64 Cu|   +------+               |
                 |                   | 8 switches, timed |                          |
                 |                   | pulses, vmid div. |<-- CLK                   |
                 |                   +-------------------+                          |
                 |                     ^ up ^ dn ^ upf ^ dnf                        |
            +----------------------------------------------+                        |
            |  sequencer (SystemVerilog, d_cosim in SPICE) |<-----------------------+
            |  short, steer, detect dither, done, fail,    |<-- CLK, RST_N, EN, REFRESH,
            |  refresh windows, sleep and wake             |    SLEEP
            +----------------------------------------------+----> DONE, FAIL, BUSY
```

## Results

The figures below come from five runs of `bash .ci/run` in a clean clone with an empty HOME, each ending SIGNOFF PASS: the schematic figures from commit 0f85928, before any block was drawn, the core figures from commit 0669f83, where the preamplifier, latch and pump were simulated each extracted alone with estimated routes between them, the whole-channel figures from commit 87d5c02, where the drawn analog part (all five blocks and the routes between them) is extracted whole, the preset figures from commit 8e426fe, the same whole channel with the preset of vh, six vote windows before DONE and the pump's pulse line gated by PUMP_EN, and the sleep figures from commit 8eda53d, which adds the sleep mode (the bias's IREF switch and pull-up, the latch's power-down NOR, the pump's vmid hold switch and the sequencer's clock gate). The calibrate and trim benches inject 0.33 mV rms of seeded noise, an estimate from .noise, that reaches the preamplifier in both phases. Since commit 87d5c02 the calibrate bench finds the trip point on a ramp of 0.1 mV a cycle (0.05 mV before), so its residuals are resolved to 0.05 mV; since commit 8eda53d the ramp spans +-1.6 mV (+-2.5 mV before).

| figure | limit | source | tt | slow | fast |
|---|---|---|---|---|---|
| residual offset after calibration (mV) | at most 1.5 (stretch 0.75) | schematic | 0.15 | 0.30 | 0.25 |
| | | core | 0.20 | 0.10 | 0.45 |
| | | whole channel | 0.30 | 0.20 | 0.20 |
| | | preset and votes | 0.005 | 0.20 | 0.10 |
| | | sleep mode | 0.005 | 0.005 | 0.10 |
| residual offset, 20 mismatch samples at tt, worst (mV) | at most 1.5 (stretch 0.75, own row 0.5) | schematic | 0.50 | | |
| | | core | 0.45 | | |
| | | whole channel | 0.70 | | |
| | | preset and votes | 0.30 | | |
| | | sleep mode | 0.20 | | |
| clock-to-output delay at 2 mV overdrive (ns) | at most 3 | schematic | 0.86 | 1.33 | 0.66 |
| | | core | 1.22 | 2.08 | 0.91 |
| | | whole channel | 1.32 | 2.21 | 0.99 |
| | | preset and votes | 1.32 | 2.21 | 0.99 |
| | | sleep mode | 1.33 | 2.24 | 0.99 |
| held-trim drift over 100 us / 1 ms (mV) | at most 1 at fast (1 ms stretch) | schematic | | | 0.021 / 0.21 |
| | | core | | | 0.018 / 0.18 |
| | | whole channel | | | 0.019 / 0.19 |
| | | preset and votes, sleep mode | | | 0.070 / 0.70 |
| packet ratio Ch / Cu | at least 55 (own row) | schematic | 60.5 | 60.7 | 60.2 |
| | | core, whole channel | 59.6 | 60.0 | 59.2 |
| | | preset and votes, sleep mode | 60.2 | 60.6 | 59.9 |
| cycles from EN to DONE | at most 200 (own row 60) | whole channel | 88 | 87 | 88 |
| | | preset and votes, sleep mode | 47 | 47 | 48 |
| supply power at 50 MHz, detecting (uW) | at most 300, at tt (own row 150) | schematic | 159 | 137 | 190 |
| | | core | 189 | 161 | 227 |
| | | whole channel | 191 | 162 | 230 |
| | | preset and votes | 149 | 128 | 173 |
| | | sleep mode | 149 | 128 | 174 |

Every other row of the run of commit 8eda53d:

| figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| detect errors, whole channel with the sequencer, 41 decisions | 0 | 0 | 0 | 0 | extracted |
| residual offset, 10,000 offsets across the trim range, 99.9th percentile (mV) | at most 0.5 (own row) | 0.41 | 0.37 | 0.44 | model |
| untrimmed offset sigma, 20 mismatch samples (mV) | reported | 5.33 | | | extracted |
| largest offset calibrated out from power-up within 200 cycles, above and below the trip point (mV) | at least 20, at slow | | 29.5 / 29.6 (181 and 191 cycles) | | extracted, search run |
| cycles from EN to DONE against 20 mV above and below the trip point | at most 120, at slow (own rows) | | 95 / 94 | | extracted, search run |
| cycles from EN to DONE, 20 mismatch samples | at most 200 | 47 to 65 | | | extracted |
| preset landing, vh less vmid (mV) | reported | -0.33 | -1.20 | -2.42 | extracted pump |
| packet ratio after ten cycles with the pulse line at rest | at least 55 (own row) | 60.2 | 60.6 | 59.9 | extracted pump |
| model cycles-to-done against transistors (%) | at most 15 | 2.2 | 0.0 | 2.1 | model |
| sequencer testbench failures, unknown outputs from reset through DONE and FAIL | 0, 0 | 0, 0 | | | RTL |
| routed sequencer setup / hold slack against the pin-timed budgets at the macro's loads (ns), violations | at least 0, 0 | 0.165 / 0.147, 0 | | | flow |
| extracted load on UP, DN, UPF, DNF / PRESET, PUMP_EN / POWER_DOWN, HOLD_MID / SHORT against the flow's 20 / 25 / 50 / 35 fF (fF) | within (own rows) | 15.7 / 24.7 / 36.7 / 30.2 | | | macro |
| wiring of outp against outn, inp_int against inn_int (fF) | within 1 (own row) | 0.40, 0.29 | | | analog part |

The trim range is searched at targets of 20, 25 and 30 mV either side of the untrimmed trip point, then 2.5 mV beyond the largest one reached. Both ends reached 30 mV, in 181 and 191 cycles, and the calibrations at 32.5 mV ended in FAIL. At the specification's 20 mV the calibrations took 95 and 94 cycles against the 120-cycle rows. The held-trim drift rose in commit 8e426fe because the preset switches add about 3.3 pA of junction leakage to vh at fast (hold leakage 4.48 pA against 1.15 pA), and it still holds both drift rows; the vmid hold switch left it unchanged. The untrimmed sigma over the same 20 seeds was 4.23 mV before commit 8e426fe, 2.72 mV at it and 5.33 mV at commit 8eda53d. Each of those changes added devices to the drawn blocks, which can change the mismatch that each seed draws, and we have not traced it further. The power figures are those of the calibrate bench's detection pattern after DONE, with the d_cosim sequencer drawing nothing. They fell from 191 to 149 uW at tt with PUMP_EN, and the pump bench gives 33.0 uA for the running pulse line against 0.013 uA at rest. The macro with its routed sequencer draws 427 uW in detection at tt (below), because the sequencer's clock tree and flops run in every awake cycle; signoff/pending lists it against the specification's 300 uW.

Background refresh, from the refresh bench of the run of commit 8eda53d (analog part extracted, seeded noise in the loop, calibration from power-up with the preset), and from the loop model with the parameters that the run's model bench fitted at each corner:

| figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| trip point less VCAL after refresh windows, +2.5 mV then -2.5 mV steps, worst (mV) | within 0.75 (own row) | 0.16 | 0.16 | 0.01 | extracted |
| detect errors, 204 evaluations with BUSY low judged relative to VCAL | 0 (own row) | 0 | 0 | 0 | extracted |
| fine packets to follow the +2.5 mV / -5 mV move | | 11 / 22 | 11 / 21 | 11 / 22 | extracted |
| held residual with a window every 2500 cycles, 99.9th percentile over a second (mV) | at most 0.75 (own row) | 0.47 | 0.47 | 0.54 | model |

Sleep, from the wake bench of the run of commit 8eda53d (whole channel, analog part extracted, seeded noise in the loop, calibrated from power-up, then four sleeps), the macro's sleep bench (zcd_macro extracted with the routed sequencer's standard cells; tt in that run, slow and fast from `make sleep-corners`, doc/sleep.md), the bias and pump benches (extracted blocks) and the loop model:

| figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| macro's supply current asleep, CLK running (uA) | at most 5, at tt | 0.87 | 0.78 | 2.25 | extracted macro |
| macro's supply current asleep, CLK stopped (uA) | at most 0.5, at tt | 0.014 | 0.024 | 1.32 | extracted macro |
| analog part's supply current asleep, CLK running (uA) | at most 0.5, at tt (own row) | 0.007 | 0.000 | 1.24 | extracted, channel |
| edges from W0 to BUSY falling | at most 4 | 4 | 4 | 4 | extracted, channel |
| wrong evaluations after four wakes, of 35 judged at +-2 mV and +-100 mV from the first one on | 0 | 0 | 0 | 0 | extracted, channel |
| trip point shift after 1 us asleep with CLK running / 20 us with CLK stopped (mV) | within 0.3 | 0.00 / 0.10 | 0.00 / 0.00 | 0.00 / 0.00 | extracted, channel |
| packets of the refresh window that REFRESH held through a sleep opens | at least 1 | 1 | 1 | 1 | extracted, channel |
| pbias back within 5 mV of its level after POWER_DOWN falls (ns) | | 20.4 | 15.6 | 24.0 | extracted bias |
| vmid step while HOLD_MID holds it, and 100 ns after it lets go (mV) | | -2.51, 0.14 | -1.51, 0.17 | -3.83, 0.09 | extracted pump |
| macro's supply power in detection, sequencer included (uW) | reported (signoff/pending) | 427 | 343 | 466 | extracted macro |
| macro's mean current in the light-load pattern, awake share | reported | 22.0 uA, 8.9 % | 19.5 uA | 23.6 uA | extracted macro, composed |
| held residual with a window every 800 cycles, 99.9th percentile over a second (mV) | at most 0.75, at fast (own row) | 0.47 | 0.47 | 0.48 | model |

The trip points are found on ramps of 0.1 mV a cycle, so a shift reads 0 or 0.1 mV. The light-load pattern is awake for the wake's 4 cycles and 12 detection cycles of every 200, with a refresh window of 7 cycles in every fourth wake. The macro bench composes it from its own wake charge, detection current and sleep current, and counts the window's cycles at the detection current. Without the vmid hold switch (a copy of the sequencer at commit c25b7a0 with HOLD_MID held low, wake bench at slow, extracted), vmid took +8.1 mV at wake and vh - vmid was 2.9 mV off at the first evaluation after BUSY fell, 0.56 mV input-referred, against 0.66 mV (0.13 mV input-referred) with it; every evaluation was right in both (doc/design_review.rst).

The project's own rows in the run of commit 8eda53d also hold at every corner. The dump gate opens 1.14 to 1.37 ns after its steering input arrives at the simulated sequencer delay, and the dump ends by 4.77 ns after CLK rises. The fine packet ratio is 168 to 169. The trim settles in at most 4.05 ns after the dump, and the preamplifier recovers from a 100 mV overload within 5.6 ns. The noise at the preamplifier's inputs during calibration equals the seeded draw, the latch holds OUT through every reset phase, and the sequencer holds the smaller step in every unequal-step case with 0.066 mV to spare. Each drawn block also signs off alone (signoff/zcd_inswitch.toml, signoff/zcd_preamp.toml, signoff/zcd_latch.toml, signoff/zcd_pump.toml, signoff/zcd_bias.toml), as do the analog part (signoff/zcd_analog.toml) and the macro with the routed sequencer's standard cells (signoff/zcd_macro.toml, with its LEF): zero DRC errors in KLayout's and Magic's decks, an LVS match, and each its own rows on the extracted cell. doc/crossings.md gives calibrate and delay where the corners' ranges cross.

## Operation

A cycle is 20 ns. While CLK is high the latch resets and the pump delivers its packet. While CLK is low the StrongARM evaluates, and the NOR latch behind it holds each decision for a whole cycle.

| time from CLK rising | event |
|---|---|
| 0 | latch resets; the sequencer samples the held decision and sets one of UP, DN, UPF and DNF (at the pins within 2.3, 1.2 and 0.95 ns of the CLK pin at slow, tt and fast) |
| 1.6 ns (tt) | charge switches of Cu, Cl, Cuf and Clf open, in every cycle that PUMP_EN lets through |
| 2.6 to 3.4 ns (tt) | the dump switch of the capacitor that the sequencer selects closes; in the preset cycle the preset switches close from 2.6 ns until the line resets after CLK falls |
| 3.8 ns (tt) | charge switches close and recharge Cu and Cuf to VU, Cl and Clf to VL |
| 10 ns | CLK falls and the latch evaluates |

The pulse times come from current-starved delays biased from the IREF mirror, so they move only 1.5 times from tt to slow, and the drawn pump's dump still ends by 5.0 ns there. The routed sequencer is held to its output delays from the CLK pin by the flow, and the channel's d_cosim model uses the same delay at each corner (spice/zcd_sequencer_timing.spice).

A rising EN starts a calibration. The sequencer shorts the preamplifier's + input to VCAL for 4 cycles. In the second of them PRESET closes two resistor and switch paths from VU and VL onto vh for about 9 ns, which land vh within 2.4 mV of vmid whatever Ch held before. The sequencer then steers one coarse packet a cycle, up when OUT is 0 and down when it is 1. From the first reversal on every packet is a fine one. The sequencer counts up and down packets over 16 packets, and at the next reversal that ends a run in the more frequent direction it applies no packet and opens six vote windows with the inputs still shorted. Each window counts four decisions and applies one fine packet only if all four agree, in the direction that corrects them. The last window's packet edge raises DONE, SHORT drops and Ch holds. A calibration with no balance within 168 packets (192 less the 24 vote decisions) ends with DONE and FAIL together, and benches count it as an error.

PUMP_EN gates the pump's clock. The sequencer holds it high from the first edge of a calibration through the edge that raises DONE, and in a refresh window from E4 through E5, and low everywhere else, so after DONE the pulse line rests with the charge switches closed. The gate holds once it has fired, so a started pulse always runs whole.

### Background refresh

The held trim leaks 0.70 mV/ms input-referred at fast, 85 C (4.48 pA on vh, from the extracted pump in the sign-off run of commit 8eda53d), and an offset can drift while the converter runs. In discontinuous conduction the controller does not need OUT from the zero crossing to the next cycle, so it can raise REFRESH there and the channel re-trims itself with fine packets. A window opens at the first rising edge E0 that samples REFRESH high after DONE without FAIL. SHORT rises at E0 and ties the preamplifier's + input to VCAL. The evaluation after E0 is discarded while the input switch and the preamplifier settle. The next four evaluations, read at E2 to E5, are counted, and at E5 one fine packet is applied only if all four agree, in the direction that corrects them. SHORT falls at E5, and BUSY falls at E6, once the first evaluation with the inputs released has been latched. REFRESH sampled low at any edge from E1 to E5 ends the window at that edge with no packet. REFRESH is ignored before DONE, after FAIL, while EN is low and in reset.

| edge | time from the controller's edge (cycles) | REFRESH sampled | SHORT | BUSY | packet |
|---|---|---|---|---|---|
| controller raises REFRESH | 0 | | low | low | |
| E0 | 1 | high | rises | rises | |
| E1 | 2 | high | high | high | evaluation discarded |
| E2 to E5 | 3 to 6 | high | high | high | four evaluations counted |
| E5 | 6 | high | falls | high | UPF or DNF when all four agree |
| E6 | 7 | any | low | falls | OUT valid from the evaluation 10 ns before |

OUT is valid again 7 cycles plus the clock-to-output delay after the controller raised REFRESH (142 ns at slow). The window length and rule (four decisions, all agreeing) were chosen on the loop model (doc/refresh.md).

### Sleep

In discontinuous conduction the controller needs no decision from the zero crossing until the next cycle's low-side on-time, and the channel can sleep there with its trim held on Ch. SLEEP is synchronous to CLK and is honoured after DONE (with or without FAIL) and while EN is low. It is ignored during a calibration. At the first edge S0 that samples SLEEP high, BUSY rises and POWER_DOWN and HOLD_MID rise inside the macro:

- the IREF switch opens and a pull-up takes pbias to VDD, which stops the preamplifier's main and trim tails and the NMOS reference; the chip's sink then pulls the IREF pin to 0 V
- the latch's clock buffer holds it in its reset phase, so its tail is off and the NOR latch holds OUT
- PUMP_EN is low, so the pulse line rests, and SHORT, PRESET and the packet lines are low; a refresh window that SLEEP cuts ends with no packet
- a switch in the pump isolates vmid from its divider, so that the trim pair's gates are both held while its tail stops and restarts
- the sequencer's own clock gate stops every flop, so only the gate's clock pin and the CLK route switch

At the first edge W0 that samples SLEEP low, POWER_DOWN falls and the bias restarts from the collapsed pin, which shares its charge (with xc_wake, 0.29 pF) with pbias. HOLD_MID falls at W0 + 2, once the tails run again, and BUSY falls at W0 + 4, once the first evaluation after the preamplifier has settled is latched. OUT is valid from then. SLEEP sampled high again during the wake returns the channel to sleep. A REFRESH held high through a sleep or a wake opens a window at the edge after BUSY falls. EN and REFRESH are sampled again from W0, except that EN falling in sleep lets one edge through the clock gate, which clears DONE and FAIL. CLK may stop, low, while the channel sleeps.

| edge | SLEEP sampled | POWER_DOWN | HOLD_MID | BUSY | OUT |
|---|---|---|---|---|---|
| S0 | high | rises | rises | rises | held |
| S0 + 1 to W0 - 1 | high | high | high | high | held |
| W0 | low | falls | high | high | held |
| W0 + 2 | any | low | falls | high | evaluations resume from W0 + 10 ns |
| W0 + 4 | any | low | low | falls | valid, from the evaluation 10 ns before |

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 to 1.98 V), ground and power ground |
| INP | analog in | blanked switch node, -100 to +100 mV while sensing |
| INN | analog in | power ground reference, 0 V |
| VCAL | analog in | calibration reference, tied to INN in use (an offset here sets the trip point) |
| CLK | digital in | 50 MHz, 50 % duty |
| IREF | analog in | 10 uA reference current sunk by the chip; open in sleep, so the sink's output must tolerate falling to 0 V |
| VU, VL | analog in | pump rails from a reference, 0.6 V and 0.2 V |
| RST_N, EN | digital in | asynchronous reset, active low; a rising EN starts calibration |
| REFRESH | digital in | synchronous to CLK; high while the controller does not need OUT, which requests refresh windows after DONE without FAIL |
| SLEEP | digital in | synchronous to CLK; high while the controller needs no decision for a while; honoured after DONE and while EN is low |
| OUT | digital out | 1 when INP > INN |
| DONE, FAIL | digital out | calibration finished; finished without dither |
| BUSY | digital out | high through a refresh window, a sleep and a wake, until the first valid evaluation after it has been latched; OUT is not valid while BUSY is high |

## Blocks

| block | file | contents |
|---|---|---|
| zcd_inswitch | spice/zcd_inswitch.spice | 1 um isolation and shorting switches, an always-on and an off dummy on INN that match them, SHORT inverters |
| zcd_preamp | spice/zcd_preamp.spice | PMOS main pair (4 x 20/0.5 a side, own well, 40 uA), 9 kOhm res_high_po loads, LVT trim pair (15 uA, own well) |
| zcd_latch | spice/zcd_latch.spice | PMOS-input StrongARM (16/0.15 inputs), NOR hold latch, output buffer, clock buffer whose first stage is a NOR with POWER_DOWN |
| zcd_pump | spice/zcd_pump.spice | Cu, Cl and 64-unit Ch of 3 x 3 um cap_mim_m3_1, fine Cuf and Clf of 1.5 x 1.5 um, minimum NMOS switches, current-starved pulse generator behind a clock gate on PUMP_EN, two preset paths (res_high_po and NMOS switch) from VU and VL onto vh, res_high_po vmid divider behind a hold switch on HOLD_MID |
| zcd_bias | spice/zcd_bias.spice | PMOS diode for IREF and an NMOS reference for the pulse generator, an IREF switch and a pbias pull-up on POWER_DOWN, and the wake capacitor on the pin |
| zcd_analog | spice/zcd_analog.spice | the five blocks, with SHORT, PRESET, PUMP_EN, POWER_DOWN, HOLD_MID, UP, DN, UPF and DNF as pins |
| zcd_channel | spice/zcd_channel.spice | the analog part and the sequencer in d_cosim with its bridges, each output through 200 Ohm |
| zcd_macro | spice/zcd_macro.spice | the analog part and the routed sequencer, as drawn in one macro |
| zcd_sequencer | rtl/zcd_sequencer.sv | calibration sequencer with PRESET, PUMP_EN and the vote windows, refresh windows, and sleep and wake with POWER_DOWN and HOLD_MID behind the kit's clock gate (rtl/zcd_clock_gate.sv); rtl/zcd_sequencer_cosim.v wraps it for d_cosim, spice/zcd_sequencer_timing.spice gives its output delay at each corner |

The loop model is model/zcd_model.py, and the measurement code that turns bench runs into figures is in measure/. Design notes are doc/design_review.rst (review findings and their coverage), doc/failures.md (design failures, causes and fixes), doc/residual.md (the residual levers and the vote windows compared on the model), doc/refresh.md (the refresh window chosen on the model) and doc/datasheet.md.

## Layout

Each drawn block is one Magic Tcl script in layout/ that places the kit's device generators and paints the wires; `make layout` builds build/layout/BLOCK.gds. layout/zcd_analog.tcl places the five blocks and paints the routes between them, and layout/zcd_macro.tcl places the analog part beside the flow's routed sequencer and writes the macro's GDS and LEF (`make macro`). `make layout-plots` redraws the pictures in doc/.

| block | size (um) | floorplan |
|---|---|---|
| zcd_preamp | 28 x 97 | main pair A B B A over B A A B with end dummies in its own well on the tail, trim pair A B B A in its own well, tail units interleaved, loads between dummy bars in a substrate ring |
| zcd_latch | 13 x 41 | input pair A B B A with a dummy finger at each end in one well, cross-coupled and reset devices mirrored about its axis, hold latch and clock buffer at the far end |
| zcd_pump | 162 x 89 | 64-unit Ch with Cu, Cl, Cuf and Clf in its outer row inside a ring of VSS dummies, vh on metal 4 and 5, logic row with the clock gate, preset paths and their gate, and divider outside the array |
| zcd_inswitch | 6.5 x 7.9 | isolation and shorting switches on the INP side mirrored by the always-on and off dummies on the INN side, inp_int, vcal and inn_int out on metal 3 at the top, SHORT inverters under the INP side between the VSS and VDD rails |
| zcd_bias | 24 x 17 | PMOS diode and half-unit output side by side between dummies in one well, NMOS diode between two dummies, the wake capacitor left of them over the IREF switch, pull-up and inverter |
| zcd_analog | 204 x 164 | preamplifier left of the pump with its trim inputs level with the holding array, latch above it turned by 180 degrees, input switches below it on its axis, bias above the pump's corner; supplies on two spines at the left edge |
| zcd_macro | 291 x 172 | the analog part, and the routed sequencer right of the pump level with its steering, PRESET and PUMP_EN inputs; CLK, OUT, IREF, VDD and VSS on the top edge, the analog inputs on the bottom edge, the controller's pins on the right edge |

The bias mirror's diode and output are single fingers of the same sizes as the preamplifier's tail unit (W 4 L 1) and half unit (W 2 L 1). They are not split into common-centroid fingers, because sky130's models are binned by width: in a trial drawing with the diode as two W 2 fingers, a W 4 unit on pbias carried 8.73 uA instead of 9.88 uA at tt (benches/bias.sp, extracted). The drawn mirror gives 5.42 to 5.73 uA into the NMOS diode over the corners in the whole-channel run, and signoff/zcd_bias.toml holds that current within 5.25 to 7.9 uA, the range in which the pump's dump ends early enough for the trim to settle and still opens 0.3 ns after its steering inputs arrive at the 2.3 ns slow budget.

## Views

The xschem symbol views/zcd_channel.sym places the channel with its pins in the order of the subcircuit: inputs on the left, outputs on the right, VDD at the top and VSS at the bottom. With views/ on XSCHEM_LIBRARY_PATH, an instance netlists as a call of zcd_channel, and the deck must include spice/zcd_channel.spice, its blocks and the sequencer's d_cosim model. tests/test_views.py netlists a one-instance schematic in batch and compares the nets with the .subckt line.

The behavioural model views/zcd_channel.sv is the module zcd_channel with the same ports, for the chip's digital verification. INP, INN and VCAL are real (volts). The supplies and references are logic, and every output is X unless VDD, IREF, VU and VL are 1 and VSS is 0. Its parameters are the datasheet's typical figures, and its trim range is the one searched at slow. A calibration ends in DONE after the typical cycle count with the trip point at VCAL plus the residual, or in DONE and FAIL after 168 packets (192 less the vote windows' 24 decisions) when VCAL lies outside the trim range. OUT is the latch's decision at each falling CLK edge after its delay, and it is X until a calibration has ended without FAIL and while BUSY is high. REFRESH and BUSY follow the sequencer edge for edge, and a complete window whose four decisions agree moves the trip point one fine step towards VCAL. SLEEP, BUSY and the wake (parameter WakeCycles, 4) follow the sequencer too: OUT is X while BUSY is high, through the sleep and the wake, and the trip point is kept.

The model leaves out:

- noise, so every window applies a packet until the trip point lies within half a fine step of VCAL, and none after that
- analog settling, so every calibration takes the same cycles whatever its offset, and OUT has one delay each way whatever the overdrive
- the held trim's leakage, and every corner but typical
- supply and bias levels, which are checked only for being present

`make model-bench` runs its testbench, views/tb/zcd_channel_tb.sv, under Icarus. The model also passes `verilator --lint-only -Wall` with its real ports.

## Use

```
make sim          # builds the sequencer for d_cosim and runs the calibrate bench at typical
make test         # what CI runs: the build, pytest, then signoff run on every configuration in signoff/
make model-bench  # runs the channel's behavioural model through its testbench in build/views
```

Both build their own Python environment in build/venv on first use. `make sim` prints detect_errors, cycles_to_done, offset_residual_mv and power_uw of one calibration at tt. `make plots` redraws the datasheet's curves from the last `make test`, `make distribution` writes the model's 10,000 tt samples to build/distribution.csv, `make levers` rewrites the model comparison of the residual levers in doc/residual_levers.md, and `make refresh-levers` rewrites the comparison of refresh windows in doc/refresh_levers.md. `make macro` runs the sequencer through the flow and builds the macro's GDS and LEF in build/layout, `make flow` runs the sequencer alone through the stock OpenROAD flow, `make crossings` runs calibrate and delay where the corners' ranges cross, and `make sleep-corners` runs the macro's sleep bench at slow and fast (doc/sleep.md).

The whole of `bash .ci/run` on commit 7ba6723 in a clean clone with an empty HOME (the README's `make sim` and `make test`, with the build) ended SIGNOFF PASS on every configuration and took 51 minutes and 12,600 CPU-seconds (210 CPU-minutes) on 8 cores, measured with /usr/bin/time; the run of commit 8eda53d, the same design, took 51 minutes and 211 CPU-minutes. That is over the budget of 180 CPU-minutes (about 95 minutes on a 2-core machine, against CI's 120), and signoff/pending lists it. Most of it is the calibrate bench at 3 corners and 20 mismatch samples, the refresh bench, the wake bench at 3 corners with its 3 planted faults, the macro's sleep bench on its extracted standard cells (about 19 minutes on one core, most of it ngspice's setup) and the trim search. The run of commit 8e426fe, before the sleep mode, took 33 minutes and 170 CPU-minutes, and a second run of the same design on commit 139c9bd 152 CPU-minutes.

`make votes` compares the count of vote windows on the loop model from the parameters of the last `make test` and writes doc/vote_windows.md.

## Tools

The project needs `signoff`, the machine's sign-off command, which judges every bench and row of signoff/zcd.toml against the locked specification table signoff/zcd.limits.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, which lists every row not met yet and every part not built yet.

It also needs ngspice 45 with d_cosim and `ngspice vlnggen`, Magic, Netgen and KLayout (with its Python module in $PYTHON_EXE for the layout pictures), Verilator, Icarus Verilog, OpenROAD-flow-scripts in $FLOW_HOME, the sky130A PDK in $PDK_ROOT, and Python 3 with venv. The Makefile installs numpy, scipy, matplotlib and pytest into build/venv.
