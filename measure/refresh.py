"""Figures of the refresh bench: windows and packets after each VCAL step, trip point, detection."""

import os
import sys

import numpy as np

from measure import calibrate
from measure.rawfile import RawFileError, read_raw
from measure.waveform import MeasurementError, crossings, figure, sample, vector

STEPS = (("up", 1.0, 2.0), ("down", 3.0, 4.0))   # label, phase of the windows, phase of the ramp
SOURCE_RESOLUTION = 1e-6


def windows(time, busy, upf, dnf, span, half):
    """(start, packet) of every window that opens in the span; packet is +1 up, -1 down or 0."""
    start, stop = span
    opened = crossings(time, busy, half, +1)
    opened = opened[(opened > start) & (opened < stop)]
    ups = crossings(time, upf, half, +1)
    downs = crossings(time, dnf, half, +1)
    found = []
    for index, t_open in enumerate(opened):
        t_next = opened[index + 1] if index + 1 < opened.size else stop
        up = np.count_nonzero((ups > t_open) & (ups < t_next))
        down = np.count_nonzero((downs > t_open) & (downs < t_next))
        if up + down > 1:
            raise MeasurementError(f"the window at {t_open * 1e9:.1f} ns applies {up + down} packets")
        found.append((float(t_open), up - down))
    return found


def windows_to_follow(packets, direction):
    """Windows from a step until the first one that applies no packet in the step's direction.

    packets lists each window's packet in order (+1, -1 or 0) and direction is the sign of the
    packets that follow the step. Counting the window that finds the balance, so a step that
    needs k packets takes k + 1 windows. None when the step is never followed.
    """
    for index, packet in enumerate(packets):
        if packet != direction:
            return index + 1 if index > 0 else None
    return None


def judged_evaluations(time, vin, out, busy, judge, falling, period, span, half):
    """(errors, judged, expected) over the span's evaluations.

    Every evaluation made with BUSY low is judged against its source level relative to VCAL,
    from the OUT samples before the next two clock edges that BUSY still leaves valid. The
    schedule marks (judge high) the evaluations that must have BUSY low, and each marked one
    that finds BUSY high counts as an error.
    """
    start, stop = span
    errors = judged = expected = 0
    for t_eval in falling:
        steady_from = t_eval - calibrate.STABLE_FRACTION * period
        late = t_eval + period - calibrate.SAMPLE_MARGIN
        if steady_from < start or late > stop:
            continue
        marked = sample(time, judge, t_eval)[0] > 0.5
        expected += int(marked)
        if sample(time, busy, t_eval)[0] > half:
            errors += int(marked)
            continue
        before = sample(time, vin, np.linspace(steady_from, t_eval, 8))
        if np.min(np.abs(before)) < SOURCE_RESOLUTION or np.ptp(before) > SOURCE_RESOLUTION:
            raise MeasurementError(f"the source level is zero or moves before the evaluation at {t_eval * 1e9:.1f} ns")
        instants = np.array([t_eval + period / 2 - calibrate.SAMPLE_MARGIN, late])
        valid = sample(time, busy, instants) < half
        held = sample(time, out, instants[valid]) > half
        judged += 1
        if np.any(held != (before[-1] > 0)):
            errors += 1
    return errors, judged, expected


def analyse(data):
    """Figures of one refresh run as (name, value) pairs, and the reasons for any that are missing."""
    time, half, rising, falling, period = calibrate.run_edges(data)
    vin = vector(data, "v(pattern)")
    vcal = vector(data, "v(vcal_offset)")
    phase = vector(data, "v(phase)")
    busy = vector(data, "v(busy)")
    upf = vector(data, "v(xdut.upf)")
    dnf = vector(data, "v(xdut.dnf)")
    out = vector(data, "v(out)")
    figures = []
    missing = []

    # CALIBRATION
    # A calibration that fails, or ends after the first window, counts as one error.
    cycles, failed = calibrate.run_calibration(data, time, rising, half)
    first_window = calibrate.phase_window(time, phase, STEPS[0][1])[0]
    t_done = calibrate.first(crossings(time, vector(data, "v(done)"), half, +1))
    late = not failed and t_done > first_window
    if not failed:
        figures.append(("cycles_to_done", cycles))

    errors = int(failed or late)
    judged = expected = 0
    trip_errors = []
    for label, window_phase, ramp_phase in STEPS:
        span = calibrate.phase_window(time, phase, window_phase)
        step_mv = 1e3 * float(sample(time, vcal, span[0] + period)[0])
        direction = -1 if step_mv > 0 else +1

        # WINDOWS AND PACKETS
        found = windows(time, busy, upf, dnf, span, half)
        packets = [packet for _, packet in found]
        figures.append((f"windows_{label}", len(found)))
        figures.append((f"packets_up_{label}", packets.count(+1)))
        figures.append((f"packets_down_{label}", packets.count(-1)))
        follow = windows_to_follow(packets, direction)
        if follow is None:
            missing.append(f"windows_to_follow_{label}: no window follows the {step_mv:+.1f} mV step")
        else:
            figures.append((f"windows_to_follow_{label}", follow))

        # DETECTION
        step_errors, step_judged, step_expected = judged_evaluations(
            time, vin, out, busy, vector(data, "v(judge)"), falling, period, span, half)
        errors += step_errors
        judged += step_judged
        expected += step_expected

        # TRIP POINT
        ramp = calibrate.phase_window(time, phase, ramp_phase)
        try:
            trip = calibrate.trip_point(time, vin, out, falling, period, ramp, half)
        except MeasurementError as error:
            missing.append(f"trip_error_mv: {error} after the {step_mv:+.1f} mV step")
            continue
        figures.append((f"trip_error_{label}_mv", trip * 1e3))
        trip_errors.append(abs(trip) * 1e3)

    figures.append(("detect_errors", errors))
    figures.append(("decisions_judged", judged))
    figures.append(("decisions_expected", expected))
    if len(trip_errors) == len(STEPS):
        figures.append(("trip_error_mv", max(trip_errors)))
    return figures, missing


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "refresh.raw")
    try:
        figures, missing = analyse(read_raw(path))
    except (RawFileError, MeasurementError) as error:
        print(f"refresh: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(figure(name, value))
    for reason in missing:
        print(f"refresh: not measured, {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
