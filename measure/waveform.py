"""Edge finding and sampling on simulated waveforms."""

import numpy as np


class MeasurementError(ValueError):
    """A waveform that does not hold what a measurement needs."""


def crossings(time, value, level, direction):
    """Times where value crosses level, rising (direction > 0) or falling (< 0), by linear interpolation."""
    above = value > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, at):
    """Values at the given times, linearly interpolated; times outside the run are an error."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasurementError("sample time outside the simulated interval")
    return np.interp(at, time, value)


def first(times, after=-np.inf):
    """The first time after a given time, or None."""
    later = times[times > after]
    return float(later[0]) if later.size else None


def vector(data, *names):
    """The first of several possible names for one vector (ngspice spells branch currents two ways)."""
    for name in names:
        if name in data:
            return data[name]
    raise MeasurementError(f"vector {names[0]} is missing")


def figure(name, value):
    """One figure line as the benches print it."""
    return f"{name} = {value:.6g}"
