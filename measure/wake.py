"""Figures of the wake bench: BUSY after each wake, judged evaluations and the trip point across sleep."""

import os
import sys

import numpy as np

from measure import calibrate
from measure.rawfile import RawFileError, read_raw
from measure.waveform import MeasurementError, crossings, figure, first, sample, vector

WAKES = 4
RAMPS = (("before", 2.0), ("after_1us", 4.0), ("after_20us", 6.0))
SOURCE_RESOLUTION = 1e-6


def wake_edges(time, sleep, rising, half):
    """W0 of every wake: the first rising clock edge after SLEEP falls at the pin."""
    found = []
    for t_fall in crossings(time, sleep, half, -1):
        edge = first(rising, t_fall)
        if edge is None:
            raise MeasurementError(f"no clock edge after SLEEP falls at {t_fall * 1e9:.1f} ns")
        found.append(edge)
    return np.array(found)


def busy_cycles(time, busy, rising, w0, half):
    """Edges from W0 to the one after which BUSY falls, W0 itself counted as 0."""
    t_fall = first(crossings(time, busy, half, -1), w0)
    if t_fall is None:
        raise MeasurementError(f"BUSY never falls after the wake at {w0 * 1e9:.1f} ns")
    edges = rising[(rising > w0 - 1e-12) & (rising < t_fall)]
    return int(edges.size) - 1


def judged_evaluations(time, vin, out, busy, judge, falling, period, span, half):
    """(errors, judged, expected) over the span's evaluations.

    An evaluation is judged when BUSY is low at either OUT sample before the next two
    clock edges, so the one latched just before BUSY falls counts. It must match the sign
    of its source level at every sample that BUSY leaves valid. An evaluation that the
    schedule marks (judge high) and that has no valid sample counts as an error.
    """
    start, stop = span
    errors = judged = expected = 0
    for t_eval in falling:
        steady_from = t_eval - calibrate.STABLE_FRACTION * period
        late = t_eval + period - calibrate.SAMPLE_MARGIN
        if t_eval < start or late > stop:
            continue
        marked = sample(time, judge, t_eval)[0] > 0.5
        expected += int(marked)
        instants = np.array([t_eval + period / 2 - calibrate.SAMPLE_MARGIN, late])
        valid = sample(time, busy, instants) < half
        if not valid.any():
            errors += int(marked)
            continue
        before = sample(time, vin, np.linspace(steady_from, t_eval, 8))
        if np.min(np.abs(before)) < SOURCE_RESOLUTION or np.ptp(before) > SOURCE_RESOLUTION:
            raise MeasurementError(f"the source level is zero or moves before the evaluation at {t_eval * 1e9:.1f} ns")
        held = sample(time, out, instants[valid]) > half
        judged += 1
        if np.any(held != (before[-1] > 0)):
            errors += 1
    return errors, judged, expected


def sleep_current(time, current, sleep, rising, half):
    """Mean VDD current (A) over the whole cycles of the first sleep from its third edge on."""
    t_rise = first(crossings(time, sleep, half, +1))
    t_fall = first(crossings(time, sleep, half, -1), t_rise if t_rise is not None else -np.inf)
    if t_rise is None or t_fall is None:
        raise MeasurementError("the run holds no whole sleep")
    edges = rising[(rising > t_rise) & (rising < t_fall)]
    if edges.size < 5:
        raise MeasurementError("the first sleep holds fewer than five clock edges")
    grid = np.linspace(edges[2], edges[-1], 20001)
    return float(-np.trapezoid(sample(time, current, grid), grid) / (grid[-1] - grid[0]))


def analyse(data):
    """Figures of one wake run as (name, value) pairs, and the reasons for any that are missing."""
    time, half, rising, falling, period = calibrate.run_edges(data)
    vin = vector(data, "v(pattern)")
    phase = vector(data, "v(phase)")
    busy = vector(data, "v(busy)")
    out = vector(data, "v(out)")
    sleep = vector(data, "v(sleep)")
    figures = []
    missing = []

    # CALIBRATION
    # A calibration that fails, or ends after the ramp before the first sleep starts, counts
    # as one error.
    cycles, failed = calibrate.run_calibration(data, time, rising, half)
    ramp_start = calibrate.phase_window(time, phase, 2.0)[0]
    t_done = first(crossings(time, vector(data, "v(done)"), half, +1))
    errors = int(failed or t_done is None or t_done > ramp_start)
    if not failed:
        figures.append(("cycles_to_done", cycles))

    # WAKES
    wakes = wake_edges(time, sleep, rising, half)
    if wakes.size != WAKES:
        raise MeasurementError(f"the run holds {wakes.size} wakes, not {WAKES}")
    latest = 0
    judged = expected = 0
    for index, w0 in enumerate(wakes):
        latest = max(latest, busy_cycles(time, busy, rising, w0, half))
        span = calibrate.phase_window(time, phase, 2.0 * index + 3)
        wake_errors, wake_judged, wake_expected = judged_evaluations(
            time, vin, out, busy, vector(data, "v(judge)"), falling, period, span, half)
        errors += wake_errors
        judged += wake_judged
        expected += wake_expected
    figures.append(("wake_cycles", latest))

    # REFRESH WINDOW AFTER THE LAST WAKE
    # BUSY falls once at the end of the wake, rises again at the window's E0 and falls at E6.
    span = calibrate.phase_window(time, phase, 2.0 * (WAKES - 1) + 3)
    ready = first(crossings(time, busy, half, -1), wakes[-1])
    reopened = first(crossings(time, busy, half, +1), ready if ready is not None else np.inf)
    opened = ready is not None and reopened is not None and reopened < span[1]
    packets = 0
    for line in ("v(xdut.upf)", "v(xdut.dnf)"):
        rises = crossings(time, vector(data, line), half, +1)
        packets += int(np.count_nonzero((rises > wakes[-1]) & (rises < span[1])))
    figures.append(("window_opened", int(opened)))
    figures.append(("window_packets", packets))
    figures.append(("detect_errors", errors))
    figures.append(("decisions_judged", judged))
    figures.append(("decisions_expected", expected))

    # TRIP POINT ACROSS SLEEP
    trips = {}
    for label, ramp_phase in RAMPS:
        try:
            ramp = calibrate.phase_window(time, phase, ramp_phase)
            trips[label] = calibrate.trip_point(time, vin, out, falling, period, ramp, half)
            figures.append((f"trip_{label}_mv", trips[label] * 1e3))
        except MeasurementError as error:
            missing.append(f"trip_{label}_mv: {error}")
    if "before" in trips:
        for label in ("after_1us", "after_20us"):
            if label in trips:
                figures.append((f"trip_shift_{label[6:]}_mv", abs(trips[label] - trips["before"]) * 1e3))

    figures.append(("analog_sleep_ua", sleep_current(time, vector(data, "i(vdd)", "vdd#branch"), sleep, rising, half) * 1e6))
    return figures, missing


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wake.raw")
    try:
        figures, missing = analyse(read_raw(path))
    except (RawFileError, MeasurementError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(figure(name, value))
    for reason in missing:
        print(f"wake: not measured, {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
