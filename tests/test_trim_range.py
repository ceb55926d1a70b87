import os
import re

import numpy as np
import pytest

from measure import trim_range
from measure.trim_range import calibrated_trip, side_figures
from measure.waveform import MeasurementError
import synthetic

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_trip_after_calibration():
    # the ramp is sampled 0.033 mV below and 0.027 mV above the trip point
    trip, cycles = calibrated_trip(synthetic.trim_range_run(22.4e-3, cycles=130))
    assert trip == pytest.approx(22.397, abs=0.002)
    assert cycles == 130


def test_noise_vectors_are_accepted():
    data = synthetic.trim_range_run(-21.0e-3)
    data["v(inn_src)"] = np.zeros_like(data["time"])
    data["v(xdut.inp_int)"] = data["v(pattern)"].copy()
    data["v(xdut.inn_int)"] = data["v(inn)"].copy()
    data["v(noise_rms)"] = np.full_like(data["time"], 0.33e-3)
    trip, _ = calibrated_trip(data)
    assert trip == pytest.approx(-21.003, abs=0.002)


@pytest.mark.parametrize("label, sign, trip_mv, trim_mv", [
    ("up", +1, 23.5, 22.0),
    ("down", -1, -20.5, 22.0),
    ("down", -1, 3.5, -2.0),   # a calibration that went the wrong way
    ("up", +1, -0.5, -2.0),
])
def test_figures_are_signed_toward_the_target(label, sign, trip_mv, trim_mv):
    # The open trip point is at 1.5 mV. The ramp samples around trip_mv have their midpoint 0.003 mV low.
    figures, reason = side_figures(synthetic.trim_range_run(trip_mv * 1e-3, cycles=150), label, sign, 1.5)
    figures = dict(figures)
    assert reason is None
    assert figures[f"cycles_{label}"] == 150
    assert figures[f"trim_{label}_mv"] == pytest.approx(trim_mv - sign * 0.003, abs=0.002)


def test_failed_calibration_gives_a_reason():
    figures, reason = side_figures(synthetic.trim_range_run(-20.5e-3, failed=True), "down", -1, 1.5)
    assert figures == []
    assert reason.startswith("trim_down_mv: ") and "FAIL" in reason


@pytest.mark.parametrize("cycles, measured", [(200, True), (201, False)])
def test_cycle_limit(cycles, measured):
    figures, reason = side_figures(synthetic.trim_range_run(23.5e-3, cycles=cycles), "up", +1, 1.5)
    if measured:
        assert reason is None
        assert dict(figures)["cycles_up"] == 200
    else:
        assert figures == []
        assert reason == "trim_up_mv: DONE came after 201 cycles"


def test_trip_beyond_the_ramp_fails():
    data = synthetic.trim_range_run(22.0e-3)
    data["v(out)"][:] = 0.0
    with pytest.raises(MeasurementError):
        calibrated_trip(data)


# WHOLE BENCH

def fake_ngspice(failing):
    """Stands in for ngspice: the calibration leaves the trip point at VCAL."""
    def run(folder, name, text):
        if name == "open":
            synthetic.write_raw(os.path.join(folder, "offset_open.raw"), synthetic.open_run(-1.5e-3))
            return
        vcal = float(re.search(r"^\.param vcal_offset = (\S+)$", text, flags=re.M).group(1))
        data = synthetic.trim_range_run(vcal, cycles=140, failed=name in failing)
        synthetic.write_raw(os.path.join(folder, "trim_range.raw"), data)
    return run


@pytest.mark.parametrize("failing", [(), ("trim_down",)])
def test_main(failing, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    monkeypatch.setattr(trim_range, "run", fake_ngspice(failing))
    assert trim_range.main() == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(figures["trip_open_mv"]) == pytest.approx(1.5, abs=0.25)
    assert float(figures["trim_up_mv"]) == pytest.approx(22.0, abs=0.05)
    if failing:
        assert "trim_down_mv" not in figures
        assert any(line.startswith("trim_range: not measured, trim_down_mv") for line in lines)
    else:
        assert float(figures["trim_down_mv"]) == pytest.approx(22.0, abs=0.05)
        assert figures["cycles_down"] == "140"
