"""Figure of the offset_open bench: the untrimmed trip point."""

import os
import sys

import numpy as np

from measure.calibrate import clock_edges, phase_window, trip_point
from measure.rawfile import RawFileError, read_raw
from measure.waveform import MeasurementError, figure, vector


def analyse(data):
    """The input at which OUT changes during the ramp (phase 2), in mV."""
    time = vector(data, "time")
    supply = vector(data, "v(vdd)")
    half = 0.5 * float(np.median(supply))
    _, falling, period = clock_edges(time, vector(data, "v(clk)"), half)
    vin = vector(data, "v(pattern)") - vector(data, "v(inn_src)")
    window = phase_window(time, vector(data, "v(phase)"), 2.0)
    return trip_point(time, vin, vector(data, "v(out)"), falling, period, window, half) * 1e3


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "offset_open.raw")
    try:
        offset = analyse(read_raw(path))
    except (RawFileError, MeasurementError) as error:
        print(f"offset_open: {error}", file=sys.stderr)
        return 1
    print(figure("offset_mv", offset))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
