"""Figures of the hold bench: input-referred drift of the held trim."""

import os
import sys

import numpy as np

from measure.rawfile import RawFileError, read_raw
from measure.waveform import MeasurementError, figure, sample, vector

LEVELS = ("v(xhold1.vh)", "v(xhold2.vh)", "v(xhold3.vh)")


def slope(x, y, at):
    """dy/dx at the given point, from the two sweep points around it."""
    gradient = np.gradient(y, x)
    return float(np.interp(at, x, gradient))


def trim_gain(trim_sweep, gain_sweep, vh):
    """Gt at vh: the output's slope against vh over its slope against the input."""
    gain = slope(vector(gain_sweep, "v(gain_p)"),
                 vector(gain_sweep, "v(outp4)") - vector(gain_sweep, "v(outn4)"), 0.0)
    if abs(gain) < 0.1:
        raise MeasurementError(f"preamplifier gain of {gain:.3g} is too small to refer the trim to the input")
    trim = slope(vector(trim_sweep, "v(vtrim)"),
                 vector(trim_sweep, "v(outp4)") - vector(trim_sweep, "v(outn4)"), vh)
    return trim / gain


def drifts(held, trim_sweep, gain_sweep, spans):
    """Worst input-referred drift over each span, in mV, across the held levels."""
    time = vector(held, "time")
    worst = []
    for span in spans:
        if time[-1] < span * (1 - 1e-9):
            raise MeasurementError(f"the run ends before {span * 1e6:g} us")
        values = []
        for name in LEVELS:
            vh = vector(held, name)
            start, end = sample(time, vh, [0.0, min(span, time[-1])])
            values.append(abs(trim_gain(trim_sweep, gain_sweep, start) * (end - start)) * 1e3)
        worst.append(max(values))
    return worst


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        held = read_raw(os.path.join(folder, "hold.raw"))
        trim_sweep = read_raw(os.path.join(folder, "hold_trim.raw"))
        gain_sweep = read_raw(os.path.join(folder, "hold_gain.raw"))
        drift_100us, drift_1ms = drifts(held, trim_sweep, gain_sweep, (100e-6, 1e-3))
        gt = trim_gain(trim_sweep, gain_sweep, 0.4)
    except (RawFileError, MeasurementError) as error:
        print(f"hold: {error}", file=sys.stderr)
        return 1
    print(figure("gt_at_vmid", gt))
    print(figure("drift_100us_mv", drift_100us))
    print(figure("drift_1ms_mv", drift_1ms))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
