import numpy as np
import pytest

from measure.hold import drifts, trim_gain
from measure.waveform import MeasurementError


def sweeps(gain=3.0, gt=0.2, curvature=0.0):
    """Trim and gain sweeps of a preamplifier whose Gt is gt + 2 * curvature * (vh - 0.4)."""
    vh = np.arange(0.2, 0.601, 0.01)
    vin = np.arange(-2e-3, 2.001e-3, 0.5e-3)
    trimmed = gain * (gt * (vh - 0.4) + curvature * (vh - 0.4) ** 2)
    trim = {"v(vtrim)": vh, "v(outp4)": 0.25 + trimmed / 2, "v(outn4)": 0.25 - trimmed / 2}
    amp = {"v(gain_p)": vin, "v(outp4)": 0.25 + gain * vin / 2, "v(outn4)": 0.25 - gain * vin / 2}
    return trim, amp


def held(rates):
    time = np.linspace(0.0, 1e-3, 1001)
    data = {"time": time}
    for index, (start, rate) in enumerate(rates, start=1):
        data[f"v(xhold{index}.vh)"] = start + rate * time
    return data


def test_trim_gain_is_ratio_of_slopes():
    trim, amp = sweeps(gain=2.8, gt=0.18)
    assert trim_gain(trim, amp, 0.4) == pytest.approx(0.18, rel=1e-6)


@pytest.mark.parametrize("rates", [
    [(0.25, -2.0), (0.4, 10.0), (0.55, 1.0)],
    [(0.25, 10.0), (0.4, -2.0), (0.55, 1.0)],
    [(0.25, 1.0), (0.4, -2.0), (0.55, -10.0)],
])
def test_worst_level_in_any_order(rates):
    trim, amp = sweeps(gt=0.2)
    drift_100us, drift_1ms = drifts(held(rates), trim, amp, (100e-6, 1e-3))
    # 10 V/s for 100 us is 1 mV at vh, 0.2 mV at the input
    assert drift_100us == pytest.approx(0.2, rel=1e-3)
    assert drift_1ms == pytest.approx(2.0, rel=1e-3)


def test_curved_trim_is_taken_at_the_held_level():
    # Gt is 0.05 at vh = 0.25, 0.2 at 0.4 and 0.35 at 0.55
    trim, amp = sweeps(gt=0.2, curvature=0.5)
    assert trim_gain(trim, amp, 0.55) == pytest.approx(0.35, rel=1e-6)
    drift_100us, _ = drifts(held([(0.25, 20.0), (0.4, 0.0), (0.55, 5.0)]), trim, amp, (100e-6, 1e-3))
    # 2 mV at vh = 0.25 is 0.1 mV at the input, 0.5 mV at vh = 0.55 is 0.175 mV
    assert drift_100us == pytest.approx(0.175, rel=1e-3)


def test_short_run_fails():
    trim, amp = sweeps()
    data = held([(0.25, 0.0), (0.4, 0.0), (0.55, 0.0)])
    data = {name: values[:50] for name, values in data.items()}
    with pytest.raises(MeasurementError):
        drifts(data, trim, amp, (100e-6, 1e-3))
