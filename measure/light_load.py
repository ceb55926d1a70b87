"""Figures of the light-load bench: the macro's mean supply current over a discontinuous-conduction pattern."""

import os
import sys

import numpy as np

from measure import calibrate
from measure.rawfile import RawFileError, read_raw
from measure.waveform import MeasurementError, crossings, figure, first, sample, vector

PERIOD_EDGES = 200
WINDOW_SHARE = 0.25        # a window in every fourth wake


def mean_current(time, current, start, stop):
    """Mean current (A) drawn from the supply between two times, as a positive number."""
    grid = np.linspace(start, stop, 40001)
    return float(-np.trapezoid(sample(time, current, grid), grid) / (stop - start))


def periods(time, sleep, busy, rising, half, after):
    """(W0, awake edges, window opened) of each wake after a given time.

    Awake edges run from W0 to the edge before the one that samples SLEEP high again. A
    window opened when BUSY rises again after it has fallen from the wake.
    """
    found = []
    for t_fall in crossings(time, sleep, half, -1):
        if t_fall < after:
            continue
        w0 = first(rising, t_fall)
        t_rise = first(crossings(time, sleep, half, +1), t_fall)
        if w0 is None or t_rise is None:
            raise MeasurementError(f"the wake at {t_fall * 1e9:.1f} ns does not end in a sleep")
        s0 = first(rising, t_rise)
        awake = int(np.count_nonzero((rising >= w0 - 1e-12) & (rising < s0 - 1e-12)))
        t_ready = first(crossings(time, busy, half, -1), w0)
        if t_ready is None or t_ready > s0:
            raise MeasurementError(f"BUSY does not fall in the wake at {w0 * 1e9:.1f} ns")
        reopened = crossings(time, busy, half, +1)
        window = bool(np.any((reopened > t_ready) & (reopened < s0)))
        found.append((w0, awake, window))
    return found


def analyse(data):
    """Figures of one light-load run as (name, value) pairs."""
    time, half, rising, falling, period = calibrate.run_edges(data)
    current = vector(data, "i(vdd)", "vdd#branch")
    done = vector(data, "v(done)")
    fail = vector(data, "v(fail)")
    t_done = first(crossings(time, done, half, +1))
    if t_done is None or np.any(fail > half):
        raise MeasurementError("the calibration never raised DONE, or raised FAIL")

    wakes = periods(time, vector(data, "v(sleep)"), vector(data, "v(busy)"), rising, half, t_done)
    if len(wakes) != 2:
        raise MeasurementError(f"the run holds {len(wakes)} wakes after DONE, not 2")
    (w0_window, awake_window, opened_window), (w0_plain, awake_plain, opened_plain) = wakes
    if not opened_window or opened_plain:
        raise MeasurementError("the first wake must open a window and the second none")
    length = PERIOD_EDGES * period
    if w0_window + length > w0_plain + 1e-12 or w0_plain + length > time[-1]:
        raise MeasurementError("the run does not hold two whole periods")

    with_window = mean_current(time, current, w0_window, w0_window + length)
    plain = mean_current(time, current, w0_plain, w0_plain + length)
    pattern = WINDOW_SHARE * with_window + (1 - WINDOW_SHARE) * plain
    awake = (WINDOW_SHARE * awake_window + (1 - WINDOW_SHARE) * awake_plain) / PERIOD_EDGES
    asleep_from = w0_plain + (awake_plain + 10) * period
    return [
        ("pattern_ua", pattern * 1e6),
        ("awake_share_pct", awake * 100),
        ("period_window_ua", with_window * 1e6),
        ("period_plain_ua", plain * 1e6),
        ("awake_cycles_window", awake_window),
        ("awake_cycles_plain", awake_plain),
        ("asleep_ua", mean_current(time, current, asleep_from, w0_plain + length) * 1e6),
    ]


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "light_load.raw")
    try:
        figures = analyse(read_raw(path))
    except (RawFileError, MeasurementError) as error:
        print(f"light_load: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
