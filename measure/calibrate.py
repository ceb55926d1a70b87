"""Figures of the calibrate bench: calibration, detection pattern, trip point, noise and power."""

import os
import sys

import numpy as np

from measure.rawfile import RawFileError, read_raw
from measure.waveform import MeasurementError, crossings, figure, first, sample, vector

STABLE_FRACTION = 0.375    # share of the period before an evaluation in which the input must be steady
SAMPLE_MARGIN = 0.5e-9     # OUT is sampled this long before each following clock edge
SOURCE_RESOLUTION = 1e-6   # source levels closer than this to zero, or moving more, cannot be judged
NOISE_MIN_INSTANTS = 20
RAMP_NOISE_SHARE = 0.2    # of noise_rms, the most the ramp's preamplifier input may stray from its source


def clock_edges(time, clock, half):
    rising = crossings(time, clock, half, +1)
    falling = crossings(time, clock, half, -1)
    if rising.size < 3 or falling.size < 3:
        raise MeasurementError("fewer than three clock edges")
    period = float(np.median(np.diff(rising)))
    return rising, falling, period


def run_edges(data):
    """(time, half the supply over the run's second half, rising and falling clock edges, period)."""
    time = vector(data, "time")
    half = 0.5 * float(np.median(vector(data, "v(vdd)")[time > time[-1] / 2]))
    rising, falling, period = clock_edges(time, vector(data, "v(clk)"), half)
    return time, half, rising, falling, period


def run_calibration(data, time, rising, half):
    """calibration() of a run, from its EN, DONE and FAIL."""
    return calibration(time, vector(data, "v(en)"), vector(data, "v(done)"), vector(data, "v(fail)"), rising, half)


def phase_window(time, phase, value):
    """First and last time of the longest stretch in which the bench's phase marker equals value.

    A marker that steps between two other values can pass through value at a single time
    point, which the longest stretch leaves out.
    """
    inside = np.abs(phase - value) < 0.25
    if not inside.any():
        raise MeasurementError(f"phase {value} is missing from the run")
    edges = np.diff(np.concatenate(([0], inside.astype(np.int8), [0])))
    starts = np.nonzero(edges == 1)[0]
    stops = np.nonzero(edges == -1)[0] - 1
    longest = int(np.argmax(time[stops] - time[starts]))
    return float(time[starts[longest]]), float(time[stops[longest]])


def calibration(time, en, done, fail, rising, half):
    """(cycles from EN to DONE or None, failed). A FAIL, or no DONE at all, is a failed calibration."""
    t_en = first(crossings(time, en, half, +1))
    if t_en is None:
        raise MeasurementError("EN never rises")
    t_done = first(crossings(time, done, half, +1), t_en)
    failed = t_done is None or bool(np.any(fail[time >= t_en] > half))
    if failed:
        return None, True
    cycles = int(np.count_nonzero((rising > t_en) & (rising <= t_done)))
    return cycles, False


def detection_errors(time, vin, out, falling, period, window, half):
    """(wrong decisions, decisions judged) in the detection window. OUT is sampled in both clock phases.

    vin is taken at the sources, so an evaluation whose level is zero or moves before its edge
    cannot be judged, and raises.
    """
    start, stop = window
    errors = 0
    judged = 0
    for t_eval in falling:
        steady_from = t_eval - STABLE_FRACTION * period
        late = t_eval + period - SAMPLE_MARGIN
        if steady_from < start or late > stop:
            continue
        before = sample(time, vin, np.linspace(steady_from, t_eval, 8))
        if np.min(np.abs(before)) < SOURCE_RESOLUTION:
            raise MeasurementError(f"the source level is zero before the evaluation at {t_eval * 1e9:.1f} ns")
        if np.ptp(before) > SOURCE_RESOLUTION:
            raise MeasurementError(f"the source level moves before the evaluation at {t_eval * 1e9:.1f} ns")
        expected = before[-1] > 0
        held = sample(time, out, [t_eval + period / 2 - SAMPLE_MARGIN, late]) > half
        judged += 1
        if np.any(held != expected):
            errors += 1
    if judged == 0:
        raise MeasurementError("the detection window holds no evaluation")
    return errors, judged


def trip_point(time, vin, out, falling, period, window, half):
    """Input at which the decision first changes during the ramp, midway between the two decisions."""
    start, stop = window
    evals = falling[(falling > start) & (falling + period / 2 < stop)]
    if evals.size < 2:
        raise MeasurementError("the ramp holds fewer than two decisions")
    inputs = sample(time, vin, evals)
    decisions = sample(time, out, evals + period / 2 - SAMPLE_MARGIN) > half
    changed = np.nonzero(decisions != decisions[0])[0]
    if changed.size == 0:
        raise MeasurementError("the decision never changes during the ramp")
    index = changed[0]
    return 0.5 * (inputs[index - 1] + inputs[index])


def noise_at_inputs(time, difference, draw, falling, span):
    """Rms of the preamplifier's input difference and of the applied draw, at the evaluations inside the span."""
    start, stop = span
    instants = falling[(falling > start) & (falling < stop)]
    if instants.size < NOISE_MIN_INSTANTS:
        raise MeasurementError(f"the calibration holds {instants.size} evaluations, "
                               f"fewer than {NOISE_MIN_INSTANTS} to take the noise from")
    at_inputs = float(np.sqrt(np.mean(sample(time, difference, instants) ** 2)))
    applied = float(np.sqrt(np.mean(sample(time, draw, instants) ** 2)))
    if applied <= 0:
        raise MeasurementError("the seeded draw is zero during the calibration")
    return at_inputs, applied


def supply_power(time, supply, current, falling, window):
    """Mean power drawn from the supply over whole cycles of the window."""
    start, stop = window
    edges = falling[(falling >= start) & (falling <= stop)]
    if edges.size < 2:
        raise MeasurementError("the power window holds less than one cycle")
    grid = np.linspace(edges[0], edges[-1], 20001)
    power = -sample(time, supply, grid) * sample(time, current, grid)
    return float(np.trapezoid(power, grid) / (grid[-1] - grid[0]))


def analyse(data):
    """Figures of one calibrate run as (name, value) pairs, and the reasons for any that are missing."""
    time, half, rising, falling, period = run_edges(data)
    supply = vector(data, "v(vdd)")
    pattern = vector(data, "v(pattern)")
    source_input = pattern - vector(data, "v(inn_src)")
    preamp_input = vector(data, "v(xdut.xanalog.inp_int)") - vector(data, "v(xdut.xanalog.inn_int)")
    noise_rms = float(np.median(vector(data, "v(noise_rms)")))
    if noise_rms <= 0:
        raise MeasurementError("noise_rms is not positive, so the quiet ramp cannot be judged")
    en = vector(data, "v(en)")
    done = vector(data, "v(done)")
    out = vector(data, "v(out)")
    phase = vector(data, "v(phase)")
    current = vector(data, "i(vdd)", "vdd#branch")
    figures = []
    missing = []

    # CALIBRATION AND DETECTION
    cycles, failed = run_calibration(data, time, rising, half)
    detect_window = phase_window(time, phase, 1.0)
    errors, judged = detection_errors(time, source_input, out, falling, period, detect_window, half)
    figures.append(("detect_errors", errors + (1 if failed else 0)))
    figures.append(("decisions_judged", judged))
    if failed:
        missing.append("cycles_to_done: the calibration ended in FAIL or never raised DONE")
    else:
        figures.append(("cycles_to_done", cycles))

    # NOISE AT THE PREAMPLIFIER
    t_en = first(crossings(time, en, half, +1))
    t_start = first(rising, t_en)
    t_done = first(crossings(time, done, half, +1), t_en)
    if t_start is None or t_done is None:
        missing.append("noise_reach: the calibration never raised DONE, so it has no end")
    else:
        # The reach is taken against the draw at the same instants, because some 80 draws
        # scatter by 8 % about noise_rms.
        noise, applied = noise_at_inputs(time, preamp_input, vector(data, "v(random)"), falling, (t_start, t_done))
        figures.append(("noise_at_inputs_uv", noise * 1e6))
        figures.append(("noise_draw_uv", applied * 1e6))
        figures.append(("noise_reach", noise / applied))

    # TRIP POINT
    # The noise must be off during the ramp, or the first change of OUT comes early.
    ramp_window = phase_window(time, phase, 2.0)
    ramp_instants = falling[(falling > ramp_window[0]) & (falling < ramp_window[1])]
    stray = float(np.sqrt(np.mean((sample(time, preamp_input, ramp_instants)
                                   - sample(time, source_input, ramp_instants)) ** 2)))
    figures.append(("ramp_stray_uv", stray * 1e6))
    try:
        if stray > RAMP_NOISE_SHARE * noise_rms:
            raise MeasurementError(f"the preamplifier input strays {stray * 1e6:.0f} uV rms from the ramp")
        trip = trip_point(time, source_input, out, falling, period, ramp_window, half)
        figures.append(("trip_point_mv", trip * 1e3))
        figures.append(("offset_residual_mv", abs(trip) * 1e3))
    except MeasurementError as error:
        missing.append(f"offset_residual_mv: {error}")

    figures.append(("power_uw", supply_power(time, supply, current, falling, detect_window) * 1e6))
    return figures, missing


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "calibrate.raw")
    try:
        figures, missing = analyse(read_raw(path))
    except (RawFileError, MeasurementError) as error:
        print(f"calibrate: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(figure(name, value))
    for reason in missing:
        print(f"calibrate: not measured, {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
