"""Types out benches/wake_schedule.inc, the sources of the wake bench's schedule.

Run from the project's root: python3 benches/wake_schedule.py > benches/wake_schedule.inc
"""

import os
import sys

# The refresh bench's schedule script lies beside this one and gives the edge timing and
# the PWL sources.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from refresh_schedule import FIRST_EDGE_NS, PERIOD_NS, Source, edge_ns  # noqa: E402

WAKE_CYCLES = 4            # BUSY must fall within this many edges of W0

# SCHEDULE
# Edges are counted from the first rising clock edge. EN rises before edge 10 and the
# calibration from the preset takes about 47 cycles at balance, so DONE comes near edge 57.
FIRST_EDGE = 66
RAMP_EDGES = 16
RAMP_MV = 0.8              # 0.1 mV a cycle, well beyond the residual on either side
SLEEPS = (                 # edges asleep, clock stopped, level held through the wake
    (50, False, 2),
    (1000, True, -2),
    (10, False, 100),
    (10, False, -100),
)
RAMP_AFTER = (True, True, False, False)
WINDOW_AFTER = (False, False, False, True)
WINDOW_OFFSET_MV = 1.5     # VCAL above INN through the window, so that its four decisions agree
LEVEL_LEAD_EDGES = 5       # the wake's level is set this long before W0

# LEVELS AFTER EACH WAKE
# The first evaluations keep the level held through the wake, then the small levels
# alternate with overloads, each small level straight after an overload of the other sign.
HELD_EDGES = 3
FOLLOWING_MV = ((-2, -2, 100, -100, 2, -100, 100, -2), (2, 2, -100, 100, -2, 100, -100, 2),
                (-100, 2, -2, 100), (100, -2, 2, -100))

# EVALUATION STEPS
# As benches/evaluation_steps.inc, breakpoints every 80 ps over the 640 ps after each falling
# edge, but only while the clock runs, so that the stopped clock costs no time steps.
STEP_SPACING_PS = 80
STEPS = 8


def schedule():
    """Sources, the W0 edges and the stop time (ns).

    Phases: 2 the ramp before the first sleep, 2k + 1 the judged evaluations after wake k
    (with the refresh window of the last wake), 2k + 2 the ramp after wake k.
    """
    sleep = Source("vsleep_level", "sleep_level", 0)
    clock = None
    pattern = Source("vpattern", "pattern", 0)
    phase = Source("vphase", "phase", 0)
    judge = Source("vjudge", "judge", 0)
    noise = Source("vnoise_on", "noise_on", 1)
    refresh = Source("vrefresh_level", "refresh_level", 0)
    vcal = Source("vvcal_offset", "vcal_offset", 0)
    wakes = []

    # RAMP BEFORE SLEEP
    edge = FIRST_EDGE
    noise.set(edge, 0)
    phase.set(edge + 1, 2)
    pattern.ramp(edge, 2, -RAMP_MV, -RAMP_MV)
    pattern.ramp(edge + 2, RAMP_EDGES, -RAMP_MV, RAMP_MV)
    edge += 2 + RAMP_EDGES
    phase.set(edge, 0)

    for index, ((asleep, stopped, level), ramp_after, window) in enumerate(zip(SLEEPS, RAMP_AFTER, WINDOW_AFTER)):
        # SLEEP
        # SLEEP is sampled high at the next edge. The clock stops two edges after that
        # and restarts two edges before SLEEP is sampled low at W0.
        sleep.set(edge, 1)
        start = edge + 1
        w0 = start + asleep
        if stopped:
            clock = (start + 2, w0 - 2)
        pattern.set(w0 - LEVEL_LEAD_EDGES, level)
        noise.set(w0 - LEVEL_LEAD_EDGES, 1)
        sleep.set(w0 - 1, 0)
        wakes.append(w0)

        # JUDGED EVALUATIONS
        # Every evaluation from the one latched before BUSY may fall is marked. The phase
        # starts at W0, so the evaluations of the wake itself are judged too if BUSY is low,
        # and ends an edge after the last marked one, whose OUT is read before two edges.
        phase.set(w0, 2 * index + 3)
        judge.set(w0 + WAKE_CYCLES - 1, 1)
        edge = w0 + WAKE_CYCLES - 1 + HELD_EDGES

        # REFRESH WINDOW AFTER THE WAKE
        # REFRESH rises in the sleep and holds, so a window opens at the edge after BUSY
        # falls (E0 = W0 + WAKE + 1) and applies its packet at E5. VCAL stands above INN
        # from E0 until E5, and the evaluations of the window are not marked. The first
        # one with the inputs released, at E5, is.
        if window:
            opens = w0 + WAKE_CYCLES + 1
            refresh.set(w0 - LEVEL_LEAD_EDGES, 1)
            refresh.set(opens + 5, 0)
            vcal.set(opens, WINDOW_OFFSET_MV)
            vcal.set(opens + 5, 0)
            judge.set(opens, 0)
            judge.set(opens + 5, 1)
            edge = opens + 5
        for value in FOLLOWING_MV[index]:
            pattern.set(edge, value)
            edge += 1
        judge.set(edge, 0)
        edge += 1
        phase.set(edge, 0)

        # RAMP AFTER THE WAKE
        if ramp_after:
            noise.set(edge, 0)
            phase.set(edge + 1, 2 * index + 4)
            pattern.ramp(edge, 2, -RAMP_MV, -RAMP_MV)
            pattern.ramp(edge + 2, RAMP_EDGES, -RAMP_MV, RAMP_MV)
            edge += 2 + RAMP_EDGES
            phase.set(edge, 0)
        edge += 1
    return (sleep, pattern, phase, judge, noise, refresh, vcal), wakes, clock, edge_ns(edge + 1)


def clock_lines(clock):
    """The clock and the evaluation steps in two stretches, with the clock stopped between.

    The first stretch ends with the rising edge last_edge and the second starts with the
    rising edge restart, so each source of the first gives last_edge + 1 pulses.
    """
    last_edge, restart = clock
    count = last_edge + 1
    lines = [f"vclock_first clock_first 0 pulse(0 1 {FIRST_EDGE_NS:g}n 100p 100p 9.9n {PERIOD_NS:g}n {count})",
             f"vclock_second clock_second 0 pulse(0 1 {edge_ns(restart):.3f}n 100p 100p 9.9n {PERIOD_NS:g}n)"]
    for step in range(STEPS):
        offset_ns = PERIOD_NS / 2 + step * STEP_SPACING_PS / 1000
        for label, start, pulses in (("first", FIRST_EDGE_NS, f" {count}"), ("second", edge_ns(restart), "")):
            name = f"evaluation_step{step}_{label}"
            lines.append(f"v{name} {name} 0 pulse(0 1 {start + offset_ns:.3f}n 20p 20p 20p {PERIOD_NS:g}n{pulses})")
            lines.append(f"r{name} {name} 0 1meg")
    return lines


def main():
    sources, wakes, clock, stop_ns = schedule()
    print("* Generated by benches/wake_schedule.py; edit that script, not this file.")
    print(f".param wake_stop = {stop_ns:.3f}n")
    print("* W0 edges: " + " ".join(str(edge) for edge in wakes))
    for line in clock_lines(clock):
        print(line)
    units = {"vsleep_level": "", "vpattern": "m", "vphase": "", "vjudge": "", "vnoise_on": "",
             "vrefresh_level": "", "vvcal_offset": "m"}
    for source in sources:
        for line in source.lines(units[source.name]):
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
