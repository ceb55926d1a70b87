"""Figures of the delay bench: clock-to-output delay of rising and falling decisions."""

import os
import sys

import numpy as np

from measure.rawfile import RawFileError, read_raw
from measure.waveform import MeasurementError, crossings, figure, sample, vector

SETTLE = 200e-9   # the square input starts here


def square_midpoint(time, pattern):
    """Half way between the square input's two levels, and its swing."""
    levels = pattern[time > SETTLE]
    if levels.size == 0:
        raise MeasurementError("the run ends before the square input starts")
    swing = float(np.ptp(levels))
    if swing <= 0:
        raise MeasurementError("the square input has a single level")
    return 0.5 * (float(np.max(levels)) + float(np.min(levels))), swing


def edge_delays(time, clock, pattern, out, half):
    """(worst rising-output delay, worst falling-output delay), each from the clock's falling edge.

    Every evaluation after SETTLE must bring OUT to the level that the square input asks for
    within the period.
    """
    falls = crossings(time, clock, half, -1)
    if falls.size < 2:
        raise MeasurementError("fewer than two falling clock edges")
    period = float(np.median(np.diff(falls)))
    evaluations = falls[(falls > SETTLE) & (falls + period <= time[-1])]
    if evaluations.size == 0:
        raise MeasurementError("no evaluation after the square input starts")
    midpoint, swing = square_midpoint(time, pattern)
    crossings_toward = {direction: crossings(time, out, half, direction) for direction in (+1, -1)}

    delays = {+1: [], -1: []}
    for t_eval in evaluations:
        level = float(sample(time, pattern, t_eval)[0])
        if abs(level - midpoint) < swing / 4:
            raise MeasurementError(f"the square input is between its levels at {t_eval * 1e9:.1f} ns")
        direction = +1 if level > midpoint else -1
        t_next = t_eval + period
        arrivals = crossings_toward[direction]
        arrivals = arrivals[(arrivals > t_eval) & (arrivals <= t_next)]
        settled = (float(sample(time, out, t_next)[0]) > half) == (direction > 0)
        if arrivals.size == 0 or not settled:
            edge = "high" if direction > 0 else "low"
            raise MeasurementError(f"OUT does not go {edge} within the period after the evaluation "
                                   f"at {t_eval * 1e9:.1f} ns")
        # The last crossing counts, so a glitch back across VDD/2 lengthens the delay.
        delays[direction].append(arrivals[-1] - t_eval)
    if not delays[+1] or not delays[-1]:
        raise MeasurementError("the square input does not ask for both decisions")
    return max(delays[+1]), max(delays[-1])


def analyse(data):
    time = vector(data, "time")
    half = 0.5 * float(np.median(vector(data, "v(vdd)")))
    rise, fall = edge_delays(time, vector(data, "v(clk)"), vector(data, "v(pattern)"),
                             vector(data, "v(out)"), half)
    return [("delay_rise_ns", rise * 1e9), ("delay_fall_ns", fall * 1e9),
            ("delay_ns", max(rise, fall) * 1e9)]


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "delay.raw")
    try:
        figures = analyse(read_raw(path))
    except (RawFileError, MeasurementError) as error:
        print(f"delay: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
