import numpy as np
import pytest

from measure.calibrate import analyse, trip_point, clock_edges
from measure.waveform import MeasurementError
import synthetic


def figures_of(data):
    figures, missing = analyse(data)
    return dict(figures), missing


@pytest.mark.parametrize("offset", [0.7e-3, -0.9e-3, 1.6e-3])
def test_trip_point_of_known_offset(offset):
    figures, missing = figures_of(synthetic.calibrate_run(offset=offset))
    # the comparator trips at vin = -offset; the ramp moves 0.05 mV a cycle
    assert figures["trip_point_mv"] == pytest.approx(-offset * 1e3, abs=0.03)
    assert figures["offset_residual_mv"] == pytest.approx(abs(offset) * 1e3, abs=0.03)
    assert not missing


def test_clean_run_has_no_errors_and_counts_cycles():
    figures, missing = figures_of(synthetic.calibrate_run(cycles=97))
    assert figures["detect_errors"] == 0
    assert figures["cycles_to_done"] == 97
    assert figures["decisions_judged"] >= 28
    assert figures["power_uw"] == pytest.approx(180.0, rel=1e-3)


def test_wrong_decisions_are_counted():
    # decisions 212 and 220 fall in the pattern (evaluations at 4235 ns and 4395 ns)
    figures, _ = figures_of(synthetic.calibrate_run(wrong=(211, 219)))
    assert figures["detect_errors"] == 2


def test_output_lost_in_reset_phase_is_an_error():
    figures, _ = figures_of(synthetic.calibrate_run(reset_low=True))
    # every judged decision that should read 1 reads 0 in the high clock phase
    assert figures["detect_errors"] == pytest.approx(figures["decisions_judged"] / 2, abs=2)


def test_failed_calibration_gives_no_cycles():
    figures, missing = figures_of(synthetic.calibrate_run(failed=True, cycles=196))
    assert "cycles_to_done" not in figures
    assert figures["detect_errors"] == 1
    assert any(reason.startswith("cycles_to_done") for reason in missing)


def test_offset_beyond_ramp_is_not_measured():
    figures, missing = figures_of(synthetic.calibrate_run(offset=4e-3))
    assert "offset_residual_mv" not in figures
    assert any(reason.startswith("offset_residual_mv") for reason in missing)


def test_missing_vector_fails():
    data = synthetic.calibrate_run()
    del data["v(phase)"]
    with pytest.raises(MeasurementError):
        analyse(data)


def test_ramp_direction_does_not_matter():
    data = synthetic.calibrate_run(offset=0.5e-3)
    time = data["time"]
    rising, falling, period = clock_edges(time, data["v(clk)"], 0.9)
    window = (5086e-9, 7086e-9)
    falling_ramp = -data["v(pattern)"]
    out = synthetic.comparator(time, falling_ramp, 0.5e-3)
    trip = trip_point(time, falling_ramp, out, falling, period, window, 0.9)
    assert trip == pytest.approx(-0.5e-3, abs=0.03e-3)
