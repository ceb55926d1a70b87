"""Figures of the delay bench: clock-to-output delay of rising and falling decisions."""

import os
import sys

import numpy as np

from measure.rawfile import RawFileError, read_raw
from measure.waveform import MeasurementError, crossings, figure, vector

SETTLE = 200e-9   # the square input starts here


def edge_delays(time, clock, out, half):
    """(worst rising-output delay, worst falling-output delay), each from the clock's falling edge."""
    falls = crossings(time, clock, half, -1)
    falls = falls[falls > SETTLE]
    delays = {+1: [], -1: []}
    for direction in (+1, -1):
        for t_out in crossings(time, out, half, direction):
            earlier = falls[falls < t_out]
            if t_out > SETTLE and earlier.size:
                delays[direction].append(t_out - earlier[-1])
    if not delays[+1] or not delays[-1]:
        raise MeasurementError("OUT does not switch both ways after the square input starts")
    return max(delays[+1]), max(delays[-1])


def analyse(data):
    time = vector(data, "time")
    half = 0.5 * float(np.median(vector(data, "v(vdd)")))
    rise, fall = edge_delays(time, vector(data, "v(clk)"), vector(data, "v(out)"), half)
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
