# Design failures

Each entry is a failure met while building the channel, with its cause and the fix.

## Circuits

- **Preamplifier tail out of headroom at slow.** The pfet_01v8 |Vth| is near 1 V at L 0.5, well above the plan's estimate, and with the body at VDD the main pair left the tail about 0.4 V at ss, 1.62 V, -40 C. The main pair now sits in its own n-well tied to the tail, which gives the tail 0.5 V.
- **Preamplifier gain outside 2.5 to 3.5.** gm/Id of the main pair moves from 14.5/V at fast to 20.5/V at slow while the output common mode is held near 0.25 V, so the gain runs from 2.2 to 3.8. This was accepted, since the delay and residual rows hold at both ends.
- **Latch tail too strong.** With a W 8 tail the input pair integrated for only 122 ps, which raised the latch noise. The tail is W 2, which gives 1.3 ns of delay at slow. W 1 gave 1.78 ns, too close to the 2 ns share of the delay budget.
- **Pump timing early at tt.** The first delay line opened the charge switches at 1.19 ns and closed them at 3.52 ns, because the gate delays and parasitics were smaller than estimated. The first and last stage capacitors were enlarged (2.2 to 2.55 um and 1.2 to 1.45 um square).
- **Pump delays at slow are 1.46 times those at tt, not 1.1.** The cap-high corner adds about 21 % to the MIM timing capacitors, and the sharpening inverter trips lower at ss and -40 C. The dump still ends at 5.2 ns, so no change was made.
- **Packet steps are 1/61.4, not 1/65.** About 1 fF of switch junction, overlap and wire capacitance sits on Cu and Cl. Cu must stay the same unit as Ch, so the ratio is taken as measured by the pump bench.
- **Residual too close to the stretch with the noise in the loop.** Once the seeded noise reached the preamplifier during calibration, the coarse step near balance (0.65 mV) left the held state a step or more off. The model put 9 % of calibrations above 0.75 mV at 330 uV rms, and four mismatch samples at tt held 0.25 to 1.00 mV. A fine packet pair now takes every packet from the first reversal on (doc/residual.md).
- **Fine packets about a third of a coarse one, not a quarter.** Cuf and Clf have a quarter of the unit's area, but the two minimum switches add about 1.5 fF to each, so the fine ratio is 186 to 198 against 256. The model takes the ratio as the pump bench measures it.
- **Hold leakage doubled at fast.** The fine pair puts two more off dump switches on vh, and the leakage at fast rose from 0.58 to 1.15 pA. The drift over 100 us is 0.021 mV against the 1 mV row.
- **BUSY glitched when a window reopened at once.** The first refresh logic assigned busy twice in one edge's branch, so Icarus showed a zero-width low pulse where BUSY falls and a new window opens at the same edge. Each branch now assigns busy once.
- **NMOS reference 8 to 15 % above 5 uA.** The bias bench found 5.42, 5.57 and 5.73 uA into the NMOS diode at slow, tt and fast. xmpn (W 2) lies in another model bin from the diode xmpd (W 4) and carries more current per um. The pump's delay line had been sized with these same devices written out in its bench, so the current was kept, and the schematic gives the figures.
- **Sequencer held SHORT for five cycles.** The settle counter compared against the full count, so the first packet came one cycle late. The comparison now ends on the fourth shorted cycle.
- **Preset landing moved with the corner.** On the pump bench (schematic, trial sizes before commit ed52832), two equal NMOS switches straight from VU and VL landed vh 67 mV below vmid at slow, and a VU side sized wider for slow landed it 21 and 27 mV above vmid at tt and fast, because the two switches' overdrives move apart with the corner. A poly resistor of about 0.75 kOhm now sits in series with each switch and carries most of the drop, so both switches' sources lie near vmid. The drawn pump lands within 2.4 mV of vmid at every corner (pump bench, sign-off run of commit 8e426fe).
- **First preset switches settled too slowly.** On the pump bench with switches of 1.3 and 0.84 um alone (schematic, before commit ed52832), the preset's time constant was 1.5 ns, and landings from 0 V and from 0.6 V differed by 1.05 mV. The switches are now 3.9 and 3.0 um behind the resistors, which settle vh in about 0.8 ns at slow, and the two starts land within 0.1 mV.
- **A cut pulse still raised t2 at slow.** With a plain NAND of CLK and PUMP_EN, PUMP_EN falling 2.3 ns after the edge came after t1 had risen, and the line's reset was slow enough for t2 to rise 0.9 ns later. No packet followed, but the cut pulse did not end before t2. The gate now holds once it has fired (its pull-up recharges only while CLK is low), so a started pulse runs whole with the steering inputs already low.
- **Hold leakage quadrupled at fast.** The preset switches put about 2 um2 of drain junction on vh, and the hold leakage at fast rose from 1.15 to 4.5 pA (pump_hold bench on the extracted pump, sign-off runs of commits 87d5c02 and 8e426fe). The drift over 100 us is 0.07 mV against the 1 mV row, and over 1 ms 0.70 mV against the 1 mV stretch. Narrower switches with longer resistors would trade the landing's spread for leakage, and were not tried.
- **Fine-capacitor fault passed the 1.0 mV model row.** With vote windows, full-unit fine packets leave the model's 99.9th percentile at 0.97 mV at tt (model, parameters of commit 9884d25), under the 1.0 mV row that caught the fault before. The fault is now judged on the typical copy of the 0.5 mV row for the residual after the votes.

## Layout

- **Drawn latch leaned at fast.** The first drawing of the latch held small left and right differences in its wiring (0.03 to 0.06 fF each, clkd to sn against sp, the hold latch's q and qb tracks, the tail legs). With the kickback they added up to about 5 mV at the latch input at ff, 1.98 V, 85 C, and the latch bench's 5 mV decision failed there. Magic couples anything within 8 um, so sp and sn, q and qb and the clock legs are now drawn as mirror images, crossing the axis only on two short tracks away from clkd. The fast trip point moved from -5.2 to -0.6 mV.
- **Drawn latch slower than its schematic.** sp and sn carry about 5.5 fF of wiring and xp and xn about 6.8 fF, which the schematic's estimates left out, so the latch's own delay is 1.5 to 1.8 times the schematic's (2.3 ns at slow against 1.3 ns).
- **Drawn pump's delay line slow.** The current-starved stages were sized with 0.5 fF wire estimates. Drawn, each timing node carries about 2.4 fF and the taps t1, t2, t3b and t4b 10 to 21 fF, each driven by a minimum inverter, so the dump ended at 9.7 ns at slow against 5.3 ns. A compact logic row brought it to 8.4 ns, and the delay line was then resized for the drawn wiring: stages 2 and 3 at 20 uA, timing capacitors of 2.2, 2.2, 1.8 and 1.45 um, and doubled drivers on the taps, the charge gate and the dump gates. The drawn dump now ends at 5.0 ns at slow, and the pump draws about 11 % more current.
- **Packet leads longer than planned.** The switches sit outside the dummy ring, and the via pad must keep 1.34 um from every MIM, so each Cu and Cl lead is about 8.6 um rather than under 3 um. Run under a dummy's VSS plate, it adds about 1.0 fF beyond the unit's own fringe, and the packet ratio is 59.2 to 60.0 against the 55 row. The fine capacitors carry 2.2 fF, which brings the fine ratio to 166 to 167.
- **Bias diode split across model bins.** The first drawing of the bias mirror interdigitated it as dummy, D, O, D, dummy in W 2 fingers. sky130's pfet_01v8 models are binned by width, and a W 2 finger carries more current per um than the W 4 units of the preamplifier's tails, so a W 4 unit on pbias carried 8.73 uA against 9.88 uA at tt, and every PMOS mirror in the channel would have run 12 % low. The diode and its output are now single fingers of the tail unit and half unit, between dummies.
- **Metal1 notch at the NMOS diode.** The strap from the diode's drain strip to its gate contact overlapped the contact by only 0.09 um at one corner, and the 0.12 um diagonal left there failed met1 width in both DRC decks. The strap now covers the full height of the contact.
- **Latch pair dummies kept by LVS.** The end dummies of the input pair have the tail on both sides and the gate on VDD. LVS dropped the bias mirror's dummies, which have every terminal on one net, but kept these two as devices, so they are in the schematic as xmdum1 and xmdum2.
- **Undrawn cell in a block's own bench.** signoff fails a row of an analog configuration while any cell of its bench has no layout, so the preamplifier and pump benches could not keep the bias block as a cell. They now write out its three devices at the same sizes.
- **Extracted names in the noise bench.** The noise bench named the load resistors by their schematic instances, which the extracted preamplifier renumbers. It now writes its integrated totals, and measure/noise.py sums the resistor model's noise sources wherever they are.
- **Planted switch fault hidden by the drawing.** The isolation-switch phase fault patched the schematic, but once the input switches were drawn the channel simulated their extracted layout. With the schematic patched alone the inswitch bench still settled in 0.37 ns at tt, so the fault would have passed. The slip is now drawn in layout/zcd_inswitch.tcl, and the bench then settles in 19 ns.

- **High-resistance poly lost in the analog part.** The first zcd_analog.gds read the blocks' GDS into Magic and wrote them back, and Magic's own GDS dropped the poly resistor implant (86/20) of every res_high_po, so LVS found res_generic_po in the preamplifier's loads and the pump's divider. The blocks are now read with `gds readonly true`, which writes them back as they were read.
- **Pump supply taken from its bounding box.** The first VDD stack of the analog part landed inside the bounding box of the pump's VDD rail, which is a 0.5 um strip at its top edge, and so on no metal. LVS found the pump's logic well and its PMOS sources on a net of their own. The stack now sits on the rail at its label.
- **Port pads under the metal4 area rule.** The pads for UP, DN, UPF and DNF on the pump's stubs were 0.4 um squares, 0.16 um2 against the 0.24 um2 minimum. They are now 0.5 um squares.
- **Routing procedure named port.** A helper named `port` in the analog part's script hid Magic's own `port make`, so the script called itself. It is named `pin`.
- **IREF against the macro's supply track.** The bias's metal5 ran up to the analog part's top edge, 0.4 um from the macro's VDD track on the same layer. IREF now turns to metal4 below that edge and passes under both supply tracks.
- **Magic's licon.8a in the routed sequencer.** Magic's full rules found ten licon.8a errors in the macro, all inside clkdlybuf4s15_1 cells that the flow's hold repair had placed, while the KLayout deck found none. The cell placed alone in Magic, in each of four orientations, showed no licon.8a error, so the errors arise only where the flow placed it. The flow now leaves out the clkdlybuf4s cells, and hold repair uses the dlygate cells.

- **Steering load above its first budget.** The flow was first timed at 15 fF on UP, DN, UPF and DNF, and the extracted macro then gave up to 17.6 fF. Each pump input runs beside its own inverter's output (3.4 fF between up and upb), which swings the other way and counts twice in the charge the driver supplies. The budget is now 20 fF.
- **Slow output budget missed at the macro's loads.** At 20 and 35 fF the routed sequencer needed 2.08 ns at slow against the 2.1 ns budget, a setup slack of -0.078 ns after the clock uncertainty. The slow budget that the channel and the pump bench simulate is now 2.3 ns, which leaves the dump opening 1.53 ns after its steering inputs and tightens the bias row's upper bound from 8.6 to 7.9 uA.
- **Pump's logic row full.** The row ends at 137.8 um, and the steering pads are fixed by the macro's routes. Two pairs of nbias units of the delay line became single W 2 L 1 devices of the same current, which made room for the clock gate and the preset gate.
- **nbias shorted to s1 in the analog part.** The nbias drop overlapped the first delay capacitor's top plate by 0.005 um, which DRC takes as one shape and LVS found as a short. The drop moved to x = 32.6.
- **VDD strap against the ring.** The analog part's VDD strap on metal4 was within spacing of the ring's dummy column (m4.2, m3.3d) and moved from x 46.8 to 47.4.
- **PRESET and PUMP_EN above the steering load.** The two nets run along the pump's logic row to their gates, and the extracted macro gave 21.8 and 23.9 fF against the flow's 20 fF (route_load bench, `signoff run signoff/zcd_macro.toml` before commit 33ce3dc). They are now timed as their own group at 25 fF (sequencer_load_control), with their own row in the macro's load bench. At 30 fF the routed sequencer missed the slow budget with -0.054 ns of setup slack, and at 25 fF it meets it with 0.084 ns (`make flow`, then the flow bench of the sign-off run of commit 8e426fe).

- **Clock gate put the pump outputs beyond the slow budget.** With one dlclkp_1 at the root of the sequencer's clock, CTS built two levels of clkbuf_16 behind it, and the clock reached the flops 1.12 ns after the CLK pin at slow, against 0.72 ns without the gate. PUMP_EN took 2.72 ns against the 2.3 ns budget, a setup slack of -0.515 ns (`make flow`). On the placed database, larger output buffers and flops gained at most 0.3 ns, and leaving the nine pump-output flops on the free clock would cost about 1 uA each in sleep (the library gives 41 fJ a cycle at the clock pin). The pump-output flops now take the clock straight from a dlclkp_4, and the flow builds its tree only below a clkbuf_4 on the gate's output (CTS_ARGS with -clk_nets). PUMP_EN then takes 1.98 ns at slow, and the worst setup slack is 0.178 ns, at tt.
- **Tree root removed before CTS.** The floorplan's remove_buffers took out the clkbuf_4 of the RTL with the buffers of synthesis, and CTS found no clock_gate.tree_clk. flow/pre_floorplan.tcl marks it dont_touch.
- **Clock gate instance named cell.** slang stopped on the gate's first instance name, `cell`, which is a keyword of SystemVerilog's configurations. The instance is kit_gate.

## Views

- **Symbol pins netlisted as net1 to net16.** xschem takes net names from label symbols, not from a lab attribute on a wire, and it did not find a symbol given by a path relative to the schematic. The test schematic now puts a lab_pin from xschem's devices library on each pin and finds both symbols through XSCHEM_LIBRARY_PATH.
- **Empty zcd_channel in the symbol's netlist.** With no schematic beside the symbol, xschem wrote an empty .subckt zcd_channel after the instance, which would clash with the deck's own. The symbol now sets spice_sym_def to a comment naming spice/zcd_channel.spice.
- **Model's OUT known before any calibration.** The trim flag starts unknown, and a plain test on it took the else branch, so the first evaluation drove OUT to a decision. The latch now treats anything but a finished trim as untrimmed.
- **Rise and fall delays lost under Verilator.** A continuous assignment with two delays draws RISEFALLDLY, and Verilator keeps only the first. The latch now schedules each value with its own delay.
- **Icarus crashed in the model's testbench.** vvp 13.0 segfaults when an array literal is passed to a task's dynamic-array argument. The detection levels now go through a module variable.

## Benches and tools

- **ngspice stalled in the calibrate bench.** The run stopped with "timestep too small" at a logic bridge where a step of the seeded noise fell on a corner of the input pattern. The noise now changes 1.5 ns before each rising clock edge, away from every pattern corner, and passes through a 100 ps RC.
- **d_cosim bit order.** The first node of a d_cosim port list is the top bit of the wrapper's vector, so the first build clocked the sequencer from the decision. The wrapper now maps its vectors from the top bit down.
- **Raw file path.** ngspice does not expand environment variables in `write`, so the calibrate raw file went to the root folder. Every bench writes into its own run folder.
- **Trim bench netlist.** A command bench receives only the cells named in its `cell` key, so the first trim run had no input switch or latch. The bench lists all five cells.
- **Delay bench lost its coarse trip point.** Vectors stay with the plot that made them, so after `reset` the coarse result was gone. It is carried to the fine search in a control variable.
- **Hold leakage set by gmin.** ngspice's default 1 pS gmin across every junction leaked about 1 pA from vh, proportional to vh. The hold benches lower gmin to 1e-15, which leaves the devices' own leakage (0.6 pA at fast).
- **Latch noise needs its own operating point.** The latch is metastable at DC with equal inputs, so its pair sits in triode. The noise bench holds a copy of the input pair at its mid-integration bias from the transient.
- **Flow setup slack 33 ps short at slow.** The platform keeps every resize within its footprint, so the output buffers stayed buf_2. The flow configuration overrides MATCH_CELL_FOOTPRINT, and the repair picks clkbuf_2. The slack is then +1 ps, with no margin left in the 1.2 ns output budget.
- **Seeded noise cut off from the loop.** The calibrate and trim benches put their noise in series with INP only. The isolation switch cuts INP off during calibration and VCAL was tied to INN, so the loop never saw the noise: 0, 0.33 and 3.3 mV rms gave the same 88 cycles and residual at tt. The same draw is now in series with VCAL as well, and the row noise_reach holds the rms at the preamplifier's inputs within 20 % of noise_rms.
- **Decisions judged at the pin.** The detection pattern was judged against the INN pin behind 200 Ohm, which the latch's kickback moves by 0.2 to 0.3 mV, and decisions below 1.9 mV were skipped, so 6 of 41 were never judged. Every evaluation is now judged against the sources' levels, and the measurement fails unless all 41 are.
- **Delay built from the edges that happened.** The delay figure took only the output edges that occurred, so OUT switching at 2 of 54 evaluations still printed a delay. Every evaluation must now bring OUT to its expected level within the period.
- **Sequencer output budget taken from the mean clock arrival.** The routed sequencer met 1.2 ns from the registers' mean clock arrival, but from the CLK pin DN took 1.615 ns at slow, while the channel simulated 1.2 ns. The outputs are now timed from the pin at each corner against the delay that the d_cosim model uses there (2.1, 1.2 and 0.95 ns at slow, tt and fast), at the largest RC at slow and the least at fast.
- **Latch integration finer than the time step.** At ff, 1.98 V, 85 C the untrimmed trip point read -1.22 mV and its decisions were not monotonic near the trip point. The latch integrates for about 185 ps there, and the benches' 100 ps largest step cannot follow it. A 20 ps step gave -0.02 mV at every corner. The decision benches now place breakpoints every 20 ps for 640 ps after each falling clock edge, which gave the same trip points as a 20 ps step at fast and on three mismatch samples at tt, in a third of the time.
- **Mismatch of a copied deck.** A mismatch sample's deck that signoff wrote, copied to another folder and run there with `ngspice -b`, drew other mismatch than signoff's own run of that sample. Step and tolerance comparisons on mismatch samples are therefore made through `signoff sim`.
- **A planted fault stopped applying.** The NAND hold-latch patch was cut against the latch before its size notes were added, so `patch` rejected its hunk and the faults check failed. The patch was cut again from the current file. A change to a faulted block needs its patch regenerated.
- **Refresh evaluations with no level.** The first refresh schedule left the input at 0 mV relative to VCAL for the two evaluations between each VCAL step and its first window. BUSY was low there, so they had to be judged, and the measurement stopped on a zero source level. The schedule now holds +20 and -20 mV there and marks both as evaluations to judge.
- **Phase marker read through a transition.** The refresh bench's phase marker steps from 4 to 0 at its end, and one time point inside that 1 ps step read 1, so the first phase seemed to last to the end of the run. The measurement now takes the longest stretch at each phase value.
- **Hold tests left on the old probe names.** The hold bench now reads vh inside each analog part, but the known-answer tests still built their data under v(vh1) to v(vh3), so pytest failed in a clean-clone CI run. The tests use the new names.
- **Pattern started from DONE, first try.** To end the calibrate and trim runs soon after DONE, their pattern, phase marker and noise switch were made B sources with pwl of the time since DONE. The first runs stopped with "timestep too small" within 400 ns, because a B source's pwl extrapolates its end segments, and the noise switch's 1 ps step, read 0.9 us before its first point, multiplied the noise by about 1e6. Flat points at +-1000 us cured that, and tt passed, but at slow the pattern started 59 ns after DONE, so with the 2.3 ns sequencer delay its first step landed 7 ns before an evaluation, and the calibrate measurement refused it. The pattern now starts at the third rising clock edge after DONE (or FAIL), found with a floor of the held time, so every step lands 1 ns after an edge as in the fixed pattern. `signoff sim signoff/zcd.toml calibrate --samples 0` at tt, slow and fast then gave the fixed pattern's cycles, detect errors, noise reach and power, and trip points within the ramp's step.
- **CI over its time.** `bash .ci/run` on commit 381cb7b took 58 minutes and 286 CPU-minutes on 8 cores, 12 of those minutes beside another job on 6 cores (commit f654a0d, on a quiet machine, 48 minutes and 243 CPU-minutes), against an aim of 45 minutes and about 200. Every calibrate and trim run simulated the whole 200-cycle window although a calibration ends after about 90 cycles, the offset and delay benches found their trip points on one slow ramp over +-30 mV, the model bench ran a whole calibrate bench for its cycles to DONE, the refresh bench calibrated from 0 V before a step fixed at edge 140, and signoff started the refresh bench, the longest run, last of all. Now the calibrate and trim patterns start at the third clock edge after DONE and each run stops after its ramp (the calibrate ramp moves 0.1 mV a cycle instead of 0.05), the offset and delay benches search at 2 mV a cycle and then finely around the result, the model bench stops its calibration when the pattern starts, the refresh bench presets Ch at vmid and steps at edge 60, and its rows come first among the project's own. `bash .ci/run` on commit 87d5c02 in a clean clone took 38 minutes and 182 CPU-minutes, with SIGNOFF PASS on every configuration.
- **Second pump on the pump bench's rail sources.** The landing from 0.6 V was taken on a second pump that shared the first one's VU and VL sources, which doubled vu_ua. It has its own sources.
- **Clock-gate fault failed DRC.** With PUMP_EN disconnected in the planted fault, its track shrank below metal3's minimum area. Each track end now reaches 0.6 um.
- **Thin setup slack with the new outputs.** The first `make flow` of the sequencer with PRESET and PUMP_EN gave 0.007 ns of setup slack, because the packet flops held their value when not assigned, so UPF's flop drove its own hold multiplexer as well as its output buffer. Every packet output and PRESET now default low at each edge unless set again, with the same behaviour, and the slack is 0.119 ns.
- **Icarus crashed in the sequencer's testbench.** vvp 13.0 segfaulted on a string function built from a case of string returns, and failed on foreach over a string and on string conditionals inside concatenations. The testbench uses if and else, plain loops and temporary strings.
- **Sleep reference read once.** The logic bench's sleep reference read SLEEP, EN and DONE through declarations with initial values inside an always block. Icarus gives those a static lifetime and runs the initialisation once, so every edge used the levels of time 0, and POWER_DOWN and HOLD_MID failed against it. The levels are now assigned at each edge.

## Power-down devices

- **Wake capacitor wider than its place.** Drawn 12 x 12 um, xc_wake needs 13.9 um of metal3 with the generator's bottom-plate contact column, and only 12.8 um lies between the analog part's OUT route and the bias's pbias and nbias stacks. It is drawn 10 x 14.4 um, the same area and about 0.29 pF.
- **iref pad against the wake capacitor.** The first drawing put the iref pad 0.55 um above xc_wake's bottom plate, and `signoff run signoff/zcd_bias.toml` failed capm.2b_a in KLayout's deck (1.2 um from the bottom plate to other metal3) and capm.11 in Magic's (1.34 um from the MIM). The capacitor moved 0.75 um down.
- **Ringing in the bias bench's sleep current.** The first power-down transient printed -0.17 uA from VDD at the end of the sleep at slow (`signoff sim signoff/zcd_bias.toml bias --schematic`). Trapezoidal integration leaves an undamped ringing of about 1 uA in the currents of nodes that sources hold, and the enable inverter alone showed 0.15 uA into its input source. With Gear integration the bench gives 36 pA at slow and 0.28 nA at tt.
- **Hold bench on the bias's old ports.** With its power-down devices the bias gained IREF and POWER_DOWN ports, and the pump_hold bench still called zcd_bias with four. Its first run for the vmid hold (`signoff sim signoff/zcd.toml pump_hold --corner fast`) also needed the bias's drawing, which the bench does not measure. The bench now writes out the bias's three mirror devices, as the pump bench does, so the drawn pump is its only cell, and the hold leakage is the same 4.48 pA at fast.

## Sleep mode in the analog part and the macro

- **OUT against the wake capacitor.** The bias grew to hold xc_wake, and the analog part's OUT route on metal3 at x = -31 came within 0.62 um of the capacitor's bottom plate; `signoff run signoff/zcd_analog.toml` failed capm.2b_a (KLayout) and capm.11 (Magic). OUT now climbs at x = -31.7.
- **HOLD_MID against a pump track.** The first HOLD_MID route reached the analog part's edge at y = 56.86, 0.29 um from a metal3 track of the pump at 57.4 um (met3.2 in both decks). The sequencer's pin moved to 26.18 um (56.18 in the macro), a free track.
- **POWER_DOWN shorted to OUT in the macro.** POWER_DOWN climbed the analog part's right edge on metal4 at x = 136.6, under the macro's via4 that takes OUT to metal5 at x = 137 (metal4 pad 1.2 um wide). The analog part alone was clean, and the macro's LVS (`signoff run signoff/zcd_macro.toml`) found OUT joined to POWER_DOWN; the sleep bench on that macro read 105 uA in sleep. POWER_DOWN now climbs at x = 135.5.
- **Clock tree root open in the macro's netlist.** The root buffer that the RTL places behind the clock gate is marked do-not-touch for CTS, and OpenROAD's global connection skips such instances, so its supply pins were open in the CDL and the macro's LVS failed. flow/write_cdl.tcl clears the mark and connects the supplies before writing the netlist; the drawn cell sat on the rails all along.
- **Time step collapse in the wake bench.** With a 1 ns largest step, ngspice stopped at the first clock edges with "Timestep too small" on the bridge that drives SHORT (and with 200 ps, one edge later). The bridges' ideal sources sat straight on nets that the extraction couples to CLK. The channel now drives each sequencer output through 200 Ohm, and the bench runs with a 1 ns step.
- **Stopped clock that still cost steps.** The first wake bench gated the clock but kept benches/evaluation_steps.inc, whose pulses went on through the 20 us with the clock stopped: 192,000 of the run's 264,000 time points fell in that sleep, and the run took 9 minutes at tt. The clock and the evaluation steps are now sources of two stretches from the schedule (pulse counts), and the run takes under 3 minutes.
- **Macro bench too slow for every corner.** On the extracted macro with its standard cells, ngspice takes about 5 minutes to set up the 4,600 devices, with or without the wiring capacitors, and an operating point took several more (dynamic gmin stepping). The sleep bench starts from 0 V with uic and runs 21 clock cycles, and CI runs it at tt only; `make sleep-corners` covers slow and fast.
- **Sleep current window across SLEEP's edge.** The first window for the sleep current with CLK running ended after SLEEP fell, and the input's switching read 2.97 uA against 0.85 uA in the cycles before it. The window now ends before the edge.
- **CI over its CPU budget.** The first clean-clone run with the sleep mode (commit 46b1fab) failed on two benches whose bias instances still had four ports, and its channel configuration alone took 158 CPU-minutes. Moving the clock-gate fault to the logic bench and the tails and refresh faults to the wake bench, and running the macro's sleep bench at tt only, was the first attempt. The second (commit 8eda53d) shortened the calibrate bench's ramp to +-1.6 mV, the open-loop offset's fine ramp to +-1.2 mV and the wake bench's ramps to 0.1 mV a cycle; that run ended SIGNOFF PASS on every configuration and took 211 CPU-minutes (51 minutes on 8 cores), over the 180-minute budget. It stays in signoff/pending.
