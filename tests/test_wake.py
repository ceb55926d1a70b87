import os
import re

import pytest

from measure import wake
from measure.wake import analyse
import synthetic

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The ramps run 0.1 mV a cycle from -0.8 mV, so a trip point is found at the midpoint of
# the two evaluations around it, within 0.05 mV of the comparator's own.


@pytest.fixture(scope="module")
def working():
    figures, missing = analyse(synthetic.wake_run())
    return dict(figures), missing


def test_busy_and_detection(working):
    figures, missing = working
    assert missing == []
    assert figures["wake_cycles"] == 4
    assert figures["detect_errors"] == 0
    assert figures["decisions_expected"] == 2 * (3 + 8) + (3 + 4) + (2 + 4)
    assert figures["decisions_judged"] >= figures["decisions_expected"]
    assert figures["cycles_to_done"] == 47


def test_trip_points_across_sleep(working):
    figures, _ = working
    assert figures["trip_before_mv"] == pytest.approx(0.2, abs=0.051)
    assert figures["trip_after_1us_mv"] == pytest.approx(0.3, abs=0.051)
    assert figures["trip_after_20us_mv"] == pytest.approx(0.1, abs=0.051)
    assert figures["trip_shift_1us_mv"] == pytest.approx(0.1, abs=0.101)
    assert figures["trip_shift_20us_mv"] == pytest.approx(0.1, abs=0.101)


def test_a_shift_of_either_sign_counts():
    figures, _ = analyse(synthetic.wake_run(trips=(0.0, -0.4e-3, 0.4e-3)))
    figures = dict(figures)
    assert figures["trip_shift_1us_mv"] == pytest.approx(0.4, abs=0.101)
    assert figures["trip_shift_20us_mv"] == pytest.approx(0.4, abs=0.101)


def test_latest_wake_counts_in_either_order():
    # The last wake keeps 4 edges, where the schedule expects its refresh window to open,
    # so the other wakes are shorter in turn.
    for edges in ((4, 2, 1, 4), (1, 4, 2, 4), (2, 1, 4, 4)):
        figures = dict(analyse(synthetic.wake_run(busy_edges=edges))[0])
        assert figures["wake_cycles"] == 4
        assert figures["detect_errors"] == 0


def test_a_late_busy_misses_the_marked_evaluations():
    figures = dict(analyse(synthetic.wake_run(busy_edges=(4, 5, 4, 4)))[0])
    assert figures["wake_cycles"] == 5
    assert figures["detect_errors"] == 1


def test_a_wrong_first_evaluation_is_an_error():
    figures = dict(analyse(synthetic.wake_run(wrong_wakes=(0, 3)))[0])
    assert figures["detect_errors"] == 2


def test_window_after_the_last_wake(working):
    figures, _ = working
    assert figures["window_opened"] == 1
    assert figures["window_packets"] == 1
    figures = dict(analyse(synthetic.wake_run(window_packet=False))[0])
    assert figures["window_opened"] == 1
    assert figures["window_packets"] == 0
    assert figures["detect_errors"] == 0


def test_analog_sleep_current(working):
    figures, _ = working
    assert figures["analog_sleep_ua"] == pytest.approx(1.0, rel=1e-3)


def test_truncated_and_garbled_runs_fail(tmp_path):
    data = synthetic.wake_run()
    path = tmp_path / "wake.raw"
    synthetic.write_raw(str(path), data)
    whole = path.read_bytes()
    path.write_bytes(whole[: len(whole) // 2])
    assert wake.main(["wake", str(path)]) == 1
    del data["v(busy)"]
    synthetic.write_raw(str(path), data)
    assert wake.main(["wake", str(path)]) == 1


def test_deck_ends_with_the_schedule():
    with open(os.path.join(ROOT, "benches", "wake_schedule.inc")) as handle:
        stop = re.search(r"^\.param wake_stop = (\S+)n$", handle.read(), flags=re.M).group(1)
    with open(os.path.join(ROOT, "benches", "wake.sp")) as handle:
        deck = handle.read()
    assert re.search(rf"^tran 20p {float(stop):g}n ", deck, flags=re.M)


def test_schedule_is_current(capsys):
    schedule = synthetic.wake_schedule()
    assert schedule.main() == 0
    with open(os.path.join(ROOT, "benches", "wake_schedule.inc")) as handle:
        assert capsys.readouterr().out == handle.read()
