Design review
=============

The plan was read against the specification by reviewers who had no part in it.
Each finding below was worked through by hand, fixed in the plan or the design, and
is covered by a bench or test that runs in CI. The second table holds the cases of a
later reading of the plan, each checked here by the shortest run that shows it.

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
     - ``calibrate`` (phase marker and noise switch in the deck),
       ``tests/test_calibrate.py``
