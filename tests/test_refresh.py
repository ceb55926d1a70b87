import os
import re

import numpy as np
import pytest

from measure import refresh
from measure.refresh import analyse, windows_to_follow
from measure.waveform import MeasurementError
import synthetic

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The ramps run 0.15 mV a cycle, so a trip point is found at the midpoint of the two
# evaluations around it: +0.4 mV lies between +0.3675 and +0.5175 mV, -0.3 mV between
# -0.3825 and -0.2325 mV.
TRIP_UP_MV = 0.4425
TRIP_DOWN_MV = -0.3075


@pytest.fixture(scope="module")
def working():
    figures, missing = analyse(synthetic.refresh_run())
    return dict(figures), missing


def test_windows_and_packets(working):
    figures, missing = working
    assert missing == []
    assert figures["windows_up"] == 18
    assert figures["windows_down"] == 32
    assert (figures["packets_up_up"], figures["packets_down_up"]) == (0, 9)
    assert (figures["packets_up_down"], figures["packets_down_down"]) == (20, 0)
    assert figures["windows_to_follow_up"] == 10
    assert figures["windows_to_follow_down"] == 21


def test_trip_points_relative_to_vcal(working):
    figures, _ = working
    assert figures["trip_error_up_mv"] == pytest.approx(TRIP_UP_MV, abs=0.002)
    assert figures["trip_error_down_mv"] == pytest.approx(TRIP_DOWN_MV, abs=0.002)
    assert figures["trip_error_mv"] == pytest.approx(TRIP_UP_MV, abs=0.002)


def test_worst_trip_error_in_both_orders():
    figures, _ = analyse(synthetic.refresh_run(errors=(-0.3e-3, 0.4e-3)))
    figures = dict(figures)
    assert figures["trip_error_up_mv"] == pytest.approx(TRIP_DOWN_MV, abs=0.002)
    assert figures["trip_error_down_mv"] == pytest.approx(TRIP_UP_MV, abs=0.002)
    assert figures["trip_error_mv"] == pytest.approx(TRIP_UP_MV, abs=0.002)


def test_every_scheduled_evaluation_is_judged(working):
    figures, _ = working
    assert figures["decisions_expected"] == 4 * (18 + 32) + 2 * 2
    assert figures["decisions_judged"] == figures["decisions_expected"]
    assert figures["detect_errors"] == 0
    assert figures["cycles_to_done"] == 23


def test_dead_refresh_fails():
    # No packet in any window: the trip point stays at the 0.1 mV residual, 2.4 mV below
    # VCAL after the first step and 2.6 mV above it after the second. Each closing slot
    # holds one 2 mV level on the wrong side of that trip point.
    figures, missing = analyse(synthetic.refresh_run(dead=True))
    figures = dict(figures)
    assert figures["packets_up_up"] + figures["packets_down_up"] == 0
    assert figures["packets_up_down"] + figures["packets_down_down"] == 0
    assert figures["trip_error_up_mv"] == pytest.approx(-2.4075, abs=0.002)
    assert figures["trip_error_down_mv"] == pytest.approx(2.5425, abs=0.002)
    assert figures["trip_error_mv"] > 0.75
    assert figures["detect_errors"] == 4 + 6
    assert "windows_to_follow_up" not in figures
    assert any(reason.startswith("windows_to_follow_up") for reason in missing)


def test_busy_stuck_high_leaves_evaluations_unjudged():
    figures, _ = analyse(synthetic.refresh_run(busy_stuck=True))
    figures = dict(figures)
    assert figures["decisions_judged"] == 0
    assert figures["detect_errors"] == figures["decisions_expected"] == 204


def test_failed_calibration_is_an_error():
    figures, _ = analyse(synthetic.refresh_run(failed=True))
    figures = dict(figures)
    assert "cycles_to_done" not in figures
    assert figures["detect_errors"] == 1


@pytest.mark.parametrize("packets, direction, expected", [
    ([-1, -1, -1, 0, -1, +1], -1, 4),
    ([+1, +1, -1], +1, 3),
    ([0, -1, -1], -1, None),
    ([-1, -1, -1], -1, None),
])
def test_windows_to_follow(packets, direction, expected):
    assert windows_to_follow(packets, direction) == expected


def test_two_packets_in_one_window_fail():
    data = synthetic.refresh_run()
    time = data["time"]
    up = data["v(xdut.dnf)"]
    first = np.nonzero(up > 0.9)[0][0]
    data["v(xdut.upf)"][(time > time[first] + 40e-9) & (time < time[first] + 45e-9)] = 0.0
    data["v(xdut.upf)"][(time > time[first] - 45e-9) & (time < time[first] - 40e-9)] = synthetic.VDD
    data["v(xdut.dnf)"][(time > time[first] - 60e-9) & (time < time[first] - 55e-9)] = synthetic.VDD
    with pytest.raises(MeasurementError):
        analyse(data)


def test_truncated_and_garbled_runs_fail(tmp_path):
    data = synthetic.refresh_run()
    path = tmp_path / "refresh.raw"
    synthetic.write_raw(str(path), data)
    whole = path.read_bytes()
    path.write_bytes(whole[: len(whole) // 2])
    assert refresh.main(["refresh", str(path)]) == 1
    del data["v(busy)"]
    synthetic.write_raw(str(path), data)
    assert refresh.main(["refresh", str(path)]) == 1


def test_deck_ends_with_the_schedule():
    with open(os.path.join(ROOT, "benches", "refresh_schedule.inc")) as handle:
        stop = re.search(r"^\.param refresh_stop = (\S+)n$", handle.read(), flags=re.M).group(1)
    with open(os.path.join(ROOT, "benches", "refresh.sp")) as handle:
        deck = handle.read()
    assert re.search(rf"^tran 20p {float(stop):g}n ", deck, flags=re.M)


def test_schedule_is_current(capsys):
    schedule = synthetic.refresh_schedule()
    assert schedule.main() == 0
    with open(os.path.join(ROOT, "benches", "refresh_schedule.inc")) as handle:
        assert capsys.readouterr().out == handle.read()
