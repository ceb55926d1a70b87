import pytest

from measure import light_load
from measure.waveform import MeasurementError
import synthetic


def test_pattern_current_weights_the_window_once_in_four():
    figures = dict(light_load.analyse(synthetic.light_load_run()))
    window = (23 * 60.0 + 177 * 2.0) / 200
    plain = (16 * 60.0 + 184 * 2.0) / 200
    assert figures["period_window_ua"] == pytest.approx(window, rel=2e-3)
    assert figures["period_plain_ua"] == pytest.approx(plain, rel=2e-3)
    assert figures["pattern_ua"] == pytest.approx(0.25 * window + 0.75 * plain, rel=2e-3)
    assert figures["awake_cycles_window"] == 23
    assert figures["awake_cycles_plain"] == 16
    assert figures["awake_share_pct"] == pytest.approx(100 * (0.25 * 23 + 0.75 * 16) / 200)
    assert figures["asleep_ua"] == pytest.approx(2.0, rel=2e-3)


def test_a_doubled_sleep_current_shows():
    figures = dict(light_load.analyse(synthetic.light_load_run(asleep_current=4e-6)))
    assert figures["asleep_ua"] == pytest.approx(4.0, rel=2e-3)
    assert figures["pattern_ua"] > dict(light_load.analyse(synthetic.light_load_run()))["pattern_ua"] + 1.5


def test_windows_in_the_wrong_wakes_fail():
    for windows in ((False, True), (True, True), (False, False)):
        with pytest.raises(MeasurementError, match="window"):
            light_load.analyse(synthetic.light_load_run(windows=windows))


def test_failed_calibration_fails():
    with pytest.raises(MeasurementError, match="DONE"):
        light_load.analyse(synthetic.light_load_run(failed=True))


def test_truncated_and_garbled_runs_fail(tmp_path):
    data = synthetic.light_load_run()
    path = tmp_path / "light_load.raw"
    synthetic.write_raw(str(path), data)
    whole = path.read_bytes()
    path.write_bytes(whole[: len(whole) // 2])
    assert light_load.main(["light_load", str(path)]) == 1
    del data["v(sleep)"]
    synthetic.write_raw(str(path), data)
    assert light_load.main(["light_load", str(path)]) == 1
