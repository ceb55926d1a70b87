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
    # the ramp is sampled 0.055 mV below and 0.045 mV above the trip point
    trip, cycles = calibrated_trip(synthetic.trim_range_run(22.4e-3, cycles=130))
    assert trip == pytest.approx(22.395, abs=0.002)
    assert cycles == 130


def test_noise_vectors_are_accepted():
    data = synthetic.trim_range_run(-21.0e-3)
    data["v(inn_src)"] = np.zeros_like(data["time"])
    data["v(xdut.xanalog.inp_int)"] = data["v(pattern)"].copy()
    data["v(xdut.xanalog.inn_int)"] = data["v(inn)"].copy()
    data["v(noise_rms)"] = np.full_like(data["time"], 0.33e-3)
    trip, _ = calibrated_trip(data)
    assert trip == pytest.approx(-21.005, abs=0.002)


@pytest.mark.parametrize("label, sign, trip_mv, trim_mv", [
    ("up", +1, 23.5, 22.0),
    ("down", -1, -20.5, 22.0),
    ("down", -1, 3.5, -2.0),   # a calibration that went the wrong way
    ("up", +1, -0.5, -2.0),
])
def test_figures_are_signed_toward_the_target(label, sign, trip_mv, trim_mv):
    # The open trip point is at 1.5 mV. The ramp samples around trip_mv have their midpoint 0.005 mV low.
    figures, reason = side_figures(synthetic.trim_range_run(trip_mv * 1e-3, cycles=150), label, sign, 1.5)
    figures = dict(figures)
    assert reason is None
    assert figures[f"cycles_{label}"] == 150
    assert figures[f"trim_{label}_mv"] == pytest.approx(trim_mv - sign * 0.005, abs=0.002)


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


def test_trip_beyond_the_ramp_is_a_missed_target():
    data = synthetic.trim_range_run(22.0e-3)
    data["v(out)"][:] = 0.0
    trip, reason = calibrated_trip(data)
    assert trip is None
    assert reason.startswith("no trip point on the ramp")


def test_garbled_run_fails():
    data = synthetic.trim_range_run(22.0e-3)
    del data["v(done)"]
    with pytest.raises(MeasurementError):
        calibrated_trip(data)


# SEARCH

@pytest.mark.parametrize("results, expected", [
    ({20.0: True, 25.0: True, 30.0: False}, [27.5]),
    ({20.0: True, 25.0: True, 30.0: True}, [32.5]),
    ({20.0: True, 25.0: False, 30.0: False}, [22.5]),
    ({20.0: False, 25.0: False, 30.0: False}, [17.5]),
])
def test_fine_targets(results, expected):
    assert trim_range.fine_targets(results) == expected


PASS = ([("cycles_up", 60), ("trim_up_mv", 1.0)], None)
MISS = ([], "trim_up_mv: the calibration ended in FAIL or never raised DONE")


@pytest.mark.parametrize("order", [1, -1])
def test_largest_reached_stops_at_the_first_miss(order):
    outcomes = {22.0: PASS, 26.0: MISS, 30.0: PASS, 27.0: PASS}
    outcomes = dict(sorted(outcomes.items(), reverse=order < 0))
    assert trim_range.largest_reached(outcomes) == (22.0, PASS[0])


def test_largest_reached_with_no_target_reached():
    assert trim_range.largest_reached({19.0: MISS, 22.0: PASS}) == (None, MISS[1])


# WHOLE BENCH

def fake_ngspice(limits):
    """Stands in for ngspice: a calibration within the side's limit leaves the trip point at VCAL."""
    def run(folder, name, text):
        if name == "open":
            synthetic.write_raw(os.path.join(folder, "offset_open.raw"), synthetic.open_run(-1.5e-3))
            return
        label, target = re.fullmatch(r"trim_(up|down)_(\d+(?:p\d+)?)mv", name).groups()
        target = float(target.replace("p", "."))
        vcal = float(re.search(r"^\.param vcal_offset = (\S+)$", text, flags=re.M).group(1))
        failed = target > limits[label]
        data = synthetic.trim_range_run(vcal, cycles=int(40 + 4 * target), failed=failed)
        synthetic.write_raw(os.path.join(folder, "trim_range.raw"), data)
    return run


def bench_figures(limits, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    monkeypatch.setattr(trim_range, "run", fake_ngspice(limits))
    assert trim_range.main() == 0
    lines = capsys.readouterr().out.splitlines()
    return dict(line.split(" = ") for line in lines if " = " in line), lines


def test_search_finds_both_ends(tmp_path, monkeypatch, capsys):
    # The open trip point is at 1.5 mV; the ends lie at +31.5 and -27.3 mV from it.
    figures, _ = bench_figures({"up": 31.5, "down": 27.3}, tmp_path, monkeypatch, capsys)
    assert float(figures["trip_open_mv"]) == pytest.approx(1.5, abs=0.25)
    assert float(figures["target_up_mv"]) == 30.0
    assert float(figures["trim_up_mv"]) == pytest.approx(30.0, abs=0.05)
    assert figures["cycles_up"] == str(40 + 4 * 30)
    assert float(figures["target_down_mv"]) == 25.0
    assert float(figures["trim_down_mv"]) == pytest.approx(25.0, abs=0.05)
    assert figures["cycles_down"] == str(40 + 4 * 25)
    # the specification's 20 mV at each end
    assert figures["cycles_up_20mv"] == figures["cycles_down_20mv"] == str(40 + 4 * 20)


def test_search_says_when_its_ceiling_is_reached(tmp_path, monkeypatch, capsys):
    figures, lines = bench_figures({"up": 50.0, "down": 28.0}, tmp_path, monkeypatch, capsys)
    assert float(figures["target_up_mv"]) == 32.5
    assert float(figures["target_down_mv"]) == 27.5
    assert any("up end reached every target searched" in line for line in lines)
    assert not any("down end reached every target searched" in line for line in lines)


def test_side_with_no_target_reached_is_not_measured(tmp_path, monkeypatch, capsys):
    figures, lines = bench_figures({"up": 33.0, "down": 10.0}, tmp_path, monkeypatch, capsys)
    assert "trim_down_mv" not in figures
    assert "cycles_down_20mv" not in figures
    assert float(figures["target_up_mv"]) == 32.5
    assert any(line.startswith("trim_range: not measured, trim_down_mv") for line in lines)
    assert any(line.startswith("trim_range: not measured, cycles_down_20mv") for line in lines)
