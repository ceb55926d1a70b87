Design review
=============

The first table holds the findings of the review of the plan against the
specification, each fixed in the plan or the design and covered by a bench or test
that runs in CI. The second holds the cases of a later reading of the plan, the third
the cases found in the first channel's sign-off run, the fourth the review of the
plan for the drawn core, the residual levers and the sequencer's timing, the fifth
the review of the plan beyond the specification (background refresh, the whole channel
as one macro, views and margin), and the sixth the review of the plan for start, idle
and sleep.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 5 uA trim tail moves the input by at most 5 uA over the main pair's
       0.6 mS, about 8 mV, against the +-20 mV trim range at slow.
     - Breaks both trim-range rows
     - 15 uA trim tail, LVT trim pair in its own well, 9 kOhm loads.
       Gt is 0.19 at slow.
     - ``trim_range`` at slow (whole channel from Ch = 0 V), ``preamp_dc``
       at every corner
   * - 2
     - A PMOS StrongARM resets its outputs low, so a NAND hold latch drives both
       outputs high in the reset phase and OUT is wrong for half of every cycle.
     - Breaks every row read through OUT
     - NOR hold latch
     - ``latch_holds`` row, and the ``calibrate`` pattern, which samples OUT in
       both clock phases
   * - 3
     - Calibrating from VL and counting 180 cycles there is about 206 cycles from
       power-up, beyond the 200-cycle limit.
     - A met row that the channel does not meet
     - VCAL pin on the shorting switch. The trim bench calibrates the whole
       channel from Ch = 0 V against an offset VCAL.
     - ``trim_range`` (prints a figure only for DONE without FAIL within 200 cycles)
   * - 4
     - With no dither the sequencer raises DONE and FAIL at 196 cycles, which a
       bench that counts cycles to DONE would pass.
     - A failed calibration passes ``cycles_to_done``
     - A calibration ending in FAIL prints no ``cycles_to_done`` and counts as a
       detect error.
     - ``tests/test_calibrate.py`` (FAIL case), logic bench (no-balance case)
   * - 5
     - Plain inverter chains slow 2 to 2.8 times at slow, so the dump ends after
       the 10 ns evaluation edge and the loop gains a cycle of latency.
     - Breaks the residual at slow
     - Current-starved delays biased from the mirror, an early dump, and charge
       switches opened every cycle with UP and DN gating only the dump.
     - ``pump_dump_start`` and ``pump_dump_end`` rows at every corner, the
       flow's 1.2 ns output constraint
   * - 6
     - From Ch = 0 V the loop approaches from below, so a DONE after 4 reversals
       holds the state left by a down packet, up to 0.82 mV at the +20 mV end.
     - Breaks the 0.75 mV stretch and halves the margin
     - DONE at a reversal that ends a run, without applying that packet. The
       rule was changed again after the second review (case 2 below).
     - Logic bench, unequal steps in both orders
   * - 7
     - With loads to VSS the preamplifier gain is 2.5 to 3.5, not 8, so the
       latch's noise and offset count three times more than planned.
     - Residual near 1.7 mV at the trim ends with the planned latch
     - Budget with a gain of 2.5, 16 um latch inputs, end on the smaller step,
       and a seeded input noise in the calibrate bench.
     - ``noise`` and ``latch`` benches (estimates from .noise, the loads'
       share printed), ``calibrate`` with its noise source, ``delay`` at slow

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With VCAL 40 mV away the loop never dithers, so the trim rows could pass
       on runs that end in FAIL, and no run calibrates out a 20 mV offset.
     - A met row that a real calibration does not reach
     - The trim bench first finds the trip point with Ch at vmid, then
       calibrates from Ch = 0 V against VCAL 22 mV either side of it. A figure is
       printed only for DONE without FAIL within 200 cycles.
     - ``trim_range`` at slow
   * - 2
     - Balance 0.3 H above vmid with Gt 0.2 gives steps of 0.43 mV up and 0.80 mV
       down. A rule that stops on a run at least as long as the one before stops
       on two runs of one and holds -0.77 mV, left by the larger step.
     - Breaks the 1.5 mV budget
     - After the first reversal the sequencer counts up and down packets over 16
       packets, then raises DONE at the next reversal that ends a run in the more
       frequent direction.
     - Logic bench case from that held state, row ``done_rule_small_step``
       (margin to the smaller step), planted fault ``done_any_reversal``
   * - 3
     - The seeded noise stays on during the trip-point ramp, so the first change
       of OUT reads up to 0.3 mV early and a true 1.7 mV residual can print as
       1.4 mV.
     - A failing residual can pass
     - The noise is switched off before the ramp, and the residual is printed as
       the trip point's magnitude.
     - ``calibrate`` deck (the ``noise_on`` source falls before phase 2 starts).
       No test covers it: ``tests/test_calibrate.py`` has no noise in its ramp.

Review of the first channel
---------------------------

The first channel's sign-off run was read as a design review and rerun where it
mattered. Each case below has its fix and the test or run that fails when the case
returns.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The seeded noise sat at INP, which the isolation switch cuts off during
       calibration, while inp_int was tied to VCAL = INN. At tt a noise_rms of 0,
       0.33 mV and 3.3 mV all gave 88 cycles and a 0.4529 mV residual.
     - The residual rows could not see noise
     - The same draw is in series with INP and with VCAL in ``calibrate`` and
       ``trim_range``, and the model bench's transistor calibration runs the
       ``calibrate`` deck. The bench prints the rms difference at the
       preamplifier's inputs at the evaluation instants of the calibration, and
       the rms of the draw at the same instants. The row compares the two rather
       than the difference with noise_rms, because a calibration's 80 or so draws
       scatter by 8 % about noise_rms (one of the 20 samples drew 0.80 of it).
     - Row ``noise_reach`` (0.8 to 1.2, every corner and sample),
       ``tests/test_calibrate.py`` (reach of 1, 0.5 and 0 of a known draw)
   * - 2
     - Decisions were judged at the INN pin behind 200 Ohm, where kickback moves
       it by 0.2 to 0.3 mV, and skipped below 1.9 mV, so 6 of 41 decisions were
       never judged.
     - Wrong decisions could pass ``detect_errors``
     - Every evaluation of the pattern window is judged against the sources'
       levels (v(pattern) - v(inn_src)), and the measurement fails unless all are
       judged. The trip point is read against the sources as well.
     - ``tests/test_calibrate.py`` (0.3 mV kickback on the pin, one wrong -2 mV
       decision, judged count of 41, an unjudgeable level)
   * - 3
     - The delay was built only from the output edges that happened: OUT toggling
       at 2 of 54 evaluations printed 1.0 ns, OUT 25 ns late printed 5.0 ns.
     - A broken output could pass ``delay``
     - Every evaluation must bring OUT to the level the input asks for within the
       period, or the measurement fails.
     - ``tests/test_delay.py`` (both cases, unequal delays within each edge kind)
   * - 4
     - Tests that could not fail: ``measure/trim_range.py`` had none, and four
       one-line changes (max for min in the edge delays, power over the whole
       run, Gt at vmid, the trip point without its half step) passed all 50.
     - Measurement slips would land
     - ``tests/test_trim_range.py`` (FAIL path, the 200-cycle cut, the sign of
       both figures), unequal delays within each edge kind, a supply current
       that differs between phases, a curved trim sweep, a judged-count check.
     - Each of the four changes, and a judged count one short, fails at least
       one test (tried on a copy)
   * - 5
     - The 1.2 ns output budget counted from the registers' mean clock arrival:
       at slow DN reached its pin 1.615 ns after CLK, while d_cosim put it at
       1.2 ns, and the slack held by 1 ps at nominal RC only.
     - The simulated channel was faster than the routed logic
     - UP, DN, UPF, DNF and SHORT are timed from the CLK pin, with the slow
       corner's wires at the largest RC and the fast corner's at the least, and
       CLK has a driving cell. Each corner's budget is the delay that d_cosim
       uses at that corner (``spice/zcd_sequencer_timing.spice``), the flow
       prints each corner's pin-to-output delay, and it fails on any
       ``check_setup`` line. The pump bench drives its steering inputs at that
       delay.
     - ``flow`` bench (setup slack against each corner's budget), row
       ``pump_dump_lead`` (dump gate at least 0.3 ns after the steering input
       arrives)
   * - 6
     - ``packet_caps_doubled`` moved no figure of the model, because the model
       refits from the faulted pump.
     - No circuit fault reached the model
     - Row ``model_residual`` on the model's 99.9th percentile, at most 1.0 mV.
       Fault ``fine_caps_full_unit`` sizes and draws the fine packet capacitors
       as whole units, in the schematic and the layout together, which the model
       sees through the fine packet ratio (1.17 mV at tt on a copy).
     - Fault ``fine_caps_full_unit`` (fails ``model_residual_typical``, the same figure at tt)
   * - 7
     - The residual distribution was not in CI, took an offset sigma typed from
       one run and varied only the offset.
     - The datasheet's distribution named no run
     - The model bench predicts, from the parameters it fitted at its corner,
       10,000 calibrations with offsets drawn uniformly across the +-20 mV trim
       range, each with its own noise, and prints the 99th and 99.9th
       percentiles and the worst. Its transistor calibration runs with the same
       noise_rms as the model.
     - ``model`` bench at every corner, row ``model_residual``
   * - 8
     - The untrimmed trip point was -1.22 mV at fast but near zero elsewhere.
     - An unexplained offset
     - The offset was the simulator's, not the circuit's: the 100 ps largest
       step cannot resolve the latch's 185 ps integration at 1.98 V. The benches
       that read decisions place breakpoints every 20 ps after each falling
       edge (``benches/evaluation_steps.inc``).
     - ``offset_open`` at fast (0.10 mV in the model bench of the run of commit
       87d5c02), recorded in ``doc/failures.md``
   * - 9
     - The logic bench passed a sequencer that counts the window from the first
       packet, ``done_rule_small_step`` printed the same margin with and without
       ``done_any_reversal``, the reset test never reached DONE or FAIL, and
       DitherCycles = 32 truncated to 0.
     - Logic slips would land
     - A scripted-decision case with its exact DONE edge, the margin taken as the
       least over every unequal-step case, an unknown-output monitor from reset
       through DONE and FAIL, and register widths and elaboration checks derived
       from the parameters.
     - ``logic`` bench (both mutants fail it, tried on a copy), fault
       ``done_any_reversal`` (margin -0.07 mV)
   * - 10
     - The review notes named coverage that did not exist and said a person did
       work, the datasheet set the worst residual beside the sigma of the signed
       trip point, and ``make test`` failed in a fresh clone without the CI's
       virtual environment.
     - Documents that did not hold
     - Coverage restated above, the mismatch line gives the worst and the sigma
       of the residual, and the Makefile builds its own virtual environment.
     - ``make test`` in a fresh clone (the CI run)

Review of the plan for the drawn core
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Cu and Cl at the centre of the Ch array carry about 5 fF of lead, and the
       packet ratio falls to about 48 against the 55 row.
     - Breaks ``pump_packet_ratio`` once drawn
     - Cu and Cl (and the fine Cuf and Clf) in the outer row of the array inside
       a ring of VSS dummies, their switches just outside the ring. The via pad
       must keep 1.34 um from every MIM, so the leads are about 8.6 um, run
       under a dummy's VSS plate. They add about 1.0 fF each.
     - ``signoff/zcd_pump.toml`` (row ``pump_packet_ratio_drawn`` on the
       extracted pump, 59.2 to 60.0), and the model's fitted ratio at every
       corner of ``signoff/zcd.toml``
   * - 2
     - The generator draws a 1.45 um MIM as 2 x 2 um unless wmin and lmin are
       given.
     - LVS mismatch or a slower delay stage once drawn
     - wmin and lmin given in that gencell call, and in those of the fine
       capacitors (1.5 um).
     - LVS of ``signoff/zcd_pump.toml`` (sizes within 1 %), the pump bench's
       dump start and end on the extracted pump
   * - 3
     - The residual levers do not all fit their rows.
     - Stretch rows missed with noise in the loop
     - Compared on the model at each corner with the same noise
       (``doc/residual.md``). The fine packet pair was built.
     - ``make levers``, ``calibrate`` at every corner and 20 samples,
       ``trim_range`` at slow, row ``model_residual``
   * - 4
     - One slow delay in d_cosim at every corner leaves the dump start unguarded
       at fast.
     - A late UP or DN opens the wrong dump
     - Each corner's own budget in d_cosim, held by the flow from the CLK pin.
     - ``flow`` bench, row ``pump_dump_lead`` at every corner
   * - 5
     - Wire estimates between blocks vanish with the first drawn block.
     - Lost loads on vh, vmid, outp, outn, pbias and nbias
     - Moved into ``zcd_channel.spice`` (cw_vh, cw_vmid, cw_outp, cw_outn,
       cw_pbias, cw_nbias) before the first block was drawn. The benches that
       join blocks without the channel carry the same route estimates.
     - ``spice/zcd_channel.spice``, and LVS of each drawn block in its own
       configuration, whose schematic holds no capacitor but its devices

Review of the plan beyond the specification
-------------------------------------------

Every finding is covered below. Findings 2 and 5 were covered once the channel was drawn
as one macro.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With +-1 mV steps a refresh that never applies a packet stays within 0.75 mV
       of VCAL, and decisions judged against INP - INN favour a dead refresh.
     - A dead refresh passes its bench
     - VCAL steps by +2.5 mV and then to -2.5 mV, the trip point is measured after
       each step's windows, every evaluation with BUSY low is judged relative to
       VCAL's source, and the packets applied are printed. The closing slots of each
       step hold 2 mV levels, so a dead refresh also makes detect errors (10 in the
       known-answer test).
     - ``refresh`` bench at tt, slow and fast (rows ``refresh_trip_error``,
       ``refresh_detect``), fault ``refresh_no_packet`` on row
       ``refresh_trip_error_typical``, ``tests/test_refresh.py``
       (``test_dead_refresh_fails``)
   * - 2
     - The dump opens at least 1.03 ns after the steering inputs arrive, and the
       0.73 ns beyond the row's 0.3 ns must cover skew between two separately placed
       blocks and any route beyond the flow's 10 fF output load.
     - A late UPF gives a second, partial fine packet, a late UP loses one
     - One macro with one CLK pin, the sequencer beside the pump. The loads that the
       drawn routes put on UP, DN, UPF, DNF and SHORT are the flow's output loads
       (20 and 35 fF, from up to 15.5 and 29.7 fF extracted with the gates they
       drive). At those loads the routed sequencer needed 2.05 ns at slow, so the
       slow budget that the channel and the pump bench simulate became 2.3 ns, and
       the dump still opens 1.53 ns after the steering inputs at slow.
     - Row ``pump_dump_lead`` at the budget delays, the ``flow`` bench at the
       extracted loads (rows ``flow_setup_slack``, ``flow_hold_slack``), the
       ``route_load`` bench of ``signoff/zcd_macro.toml`` (rows
       ``steering_load_margin``, ``short_load_margin``) and its ``lef`` and ``lvs``
       checks, ``tests/test_route_load.py``
   * - 3
     - REFRESH must be sampled high from E0 to E5, so OUT is valid 7 cycles plus the
       delay after the controller's edge, and windows placed only in a short on-time
       are always cut short.
     - Trim leaves the 1.5 mV row after about 6 ms
     - Timing stated from the controller's edge in the README and datasheet, a cut
       window applies no packet, and the model counts complete windows only.
     - ``logic`` bench (whole windows with each outcome, a cut at each edge E1 to
       E5, a request before DONE, after FAIL, with EN low and across reset), the
       reset test through windows, ``model/refresh.py`` and row
       ``model_refresh_residual``
   * - 4
     - A +-30 mV trim range at slow cannot be reached within 200 cycles from
       Ch = 0 V.
     - Margin goal out of reach
     - The range is searched at both ends in parallel runs and printed. The case
       holds for the lower end, which failed at -28 mV, but not for the upper end,
       which reached +32 mV in 52 cycles on the core of commit 0669f83, because its
       balance lies with vh below vmid, where the approach from 0 V is fast. On the
       whole drawn channel of commit 381cb7b the ends were +33 mV (114 cycles)
       and -28 mV (189 cycles), and in the run of commit 87d5c02, whose untrimmed
       trip point is found to 0.1 mV, +33 mV (114 cycles) and -27 mV (188
       cycles). Both ends meet the +-25 mV goal.
     - ``trim_range`` at slow (rows ``trim_range_up`` and ``trim_range_down``,
       figures ``target_up_mv``, ``target_down_mv`` and their cycles),
       ``tests/test_trim_range.py``
   * - 5
     - The static bias is 126 uW of the 150 uW goal at tt, and each current sets
       another row.
     - Goal out of reach
     - No goal below the static floor. The refresh logic and the macro's routes
       must keep tt power within 200 uW.
     - Row ``power`` at tt on the drawn analog part (191 uW)

Review of the plan for start, idle and sleep
--------------------------------------------

Every finding is covered below. Findings 4 and 5 were covered with the preset and the
vote windows, findings 1 to 3 with the sleep mode.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The trim pair's channel charge leaves and returns with its tail at sleep and
       wake. vh (1.3 pF, held) takes it back, but vmid has only xc_mid behind the
       divider's 160 kOhm, relaxes during sleep and takes 10 to 35 mV (2 to 7 mV
       input-referred) again at wake, with 1 to 4 mV left at the first evaluation.
     - Wrong decisions after a wake
     - A minimum NMOS switch in the pump joins the divider's tap to vmid, with xc_mid
       on vmid's side. HOLD_MID opens it at S0, with POWER_DOWN, and closes it at
       W0 + 2, after the tails have restarted. The case was run on the drawn channel
       at slow with HOLD_MID held low (a copy of the sequencer at commit c25b7a0,
       wake bench): vmid
       took +8.1 mV at wake (1.6 mV input-referred with Gt 0.194), not 10 to 35 mV,
       vh - vmid was 2.9 mV off at the first evaluation after BUSY fell (0.56 mV
       input-referred), and every evaluation at +-2 mV was right. The case holds in
       kind and is two to four times smaller than stated. With the switch, vh - vmid
       is 0.66 mV off at that evaluation (0.13 mV input-referred). Held, vmid moves
       by 11.5 mV through the sleep and takes it back when the tail restarts.
     - Wake bench at every corner: rows ``wake_busy``, ``wake_detect``,
       ``trip_shift_1us`` and ``trip_shift_20us``; pump bench
       (``hold_open_step_mv``, ``hold_step_mv``, printed). These rows did not
       fail without the hold switch in the run above, so no planted fault
       removes it: the case is smaller than the rows' margins.
   * - 2
     - In zcd_channel the sequencer is d_cosim and draws nothing from VDD, so a
       sleep with its clock tree running would pass a 5 uA row, and a pattern with
       a window in every wake kept BUSY high for all its awake cycles.
     - Sleep current unseen
     - Every flop of the sequencer stands behind the kit's clock gate
       (sky130_fd_sc_hd__dlclkp_4), which stops in sleep, so only the gate's CLK pin
       and the CLK route switch. The macro's sleep bench runs on zcd_macro with the
       routed sequencer's standard cells, extracted. Setting up those cells takes
       ngspice about 5 minutes and each cycle about half a minute, so CI runs it at
       tt, where the limits are, and ``make sleep-corners`` records slow and fast.
       The light-load pattern (awake for WAKE and 12 detection cycles of every 200,
       a window of 7 cycles in every fourth wake) is composed in the same bench from
       its wake charge, detection current and sleep current. The planted fault
       ``sequencer_clock_ungated`` is aimed at the logic bench, which checks that the
       gated clock does not toggle in sleep, because one run of the macro bench costs
       more than the rest of the faults together.
     - Macro rows ``sleep_current_running``, ``sleep_current_stopped``,
       ``sleep_busy``, ``sleep_busy_after_wake``, ``light_load_current`` at tt,
       ``make sleep-corners``, the logic bench and fault ``sequencer_clock_ungated``
   * - 3
     - IREF is pbias itself, so with the path kept the chip's sink draws its 10 uA
       from VDD through the diode in sleep, twice the 5 uA row.
     - Sleep current twice the row
     - An NMOS switch between the IREF pin and pbias opens in sleep and a minimum
       PMOS pulls pbias to VDD, which stops every PMOS mirror and the NMOS
       reference. The benches' sink is an NMOS mirror with its own reference, so the
       pin falls to 0 V in sleep. A 0.29 pF capacitor on the pin side (xc_wake)
       shares its charge with pbias at wake, and pbias is back within 5 mV in 20,
       16 and 24 ns at tt, slow and fast (bias bench, extracted).
     - Row ``sleep_current_analog`` (wake bench), the macro's sleep rows, bias bench
       (``sleep_ua``, ``pin_sleep_v``, ``wake_ns``), fault ``preamp_tails_on_iref``
       (the tails biased from the pin)
   * - 4
     - Two equal NMOS preset switches land vh 30 to 50 mV below vmid at slow, about
       12 cycles, and a model that starts at vmid is off by as much against the
       15 % row. 80 to 150 uA runs from VU into VL while they are closed.
     - Cycles and model agreement off by a fifth
     - The case holds, and is worse than stated: equal switches straight from the
       rails landed 67 mV below vmid at slow on the schematic, and a VU side sized
       wider for slow landed 21 and 27 mV above it at tt and fast. Each path now
       has a poly resistor of about 0.75 kOhm in series with its switch (3.9 um on
       the VU side, 3.0 um on the VL side), which carries most of the drop. The
       drawn pump lands -0.33, -1.20 and -2.42 mV from vmid at tt, slow and fast,
       landings from 0 V and 0.6 V differ by at most 0.11 mV, and 150 to 190 uA
       runs while the paths are closed, for about 9 ns. The pump bench prints the
       landing and the model starts from it.
     - Pump bench (``preset_landing_mv``, ``preset_spread_mv``, row
       ``preset_landing``), rows ``model_agreement``, ``cycles_at_balance`` at
       every corner and ``trim_cycles_up`` and ``trim_cycles_down`` at slow, fault
       ``preset_never_closes`` on ``cycles_at_balance_typical``,
       ``tests/test_model.py`` (``test_preset_landing_sets_the_approach``)
   * - 5
     - CI took 182 CPU-minutes at commit 87d5c02, and the preset and votes save
       only 20 to 40 cycles of each calibrate run while new benches add more.
     - CI over its budget on a 2-core machine
     - Every calibration starts from the preset and ends after six vote windows
       (47 cycles at balance against 88 from 0 V), the pulse line rests in the
       detection pattern, the ramps and the offset and delay benches, and the two
       new faults are aimed at one typical calibrate run each.
     - The whole of ``bash .ci/run`` under ``/usr/bin/time`` in a clean clone
       with an empty HOME, given in the README: commit 8e426fe took 33 minutes
       and 170 CPU-minutes on 8 cores against the 180 CPU-minute budget. With the
       sleep mode, commit 8eda53d took 51 minutes and 211 CPU-minutes, over the
       budget, after two attempts (faults aimed at the wake and logic benches, the
       macro's sleep bench at tt only, shorter ramps); signoff/pending lists it
