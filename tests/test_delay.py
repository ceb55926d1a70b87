import numpy as np
import pytest

from measure.delay import analyse
from measure.offset import analyse as offset_analyse
from measure.waveform import MeasurementError
import synthetic

TRIP = 0.8e-3


def square_run(rise_delays, fall_delays, toggles=None):
    """The delay bench in mode 2: OUT follows a decision that alternates at every evaluation.

    Delays are taken in turn from the two lists, one entry for each edge of that kind.
    toggles limits how many evaluations move OUT at all.
    """
    time = np.arange(0.0, 1300e-9, 0.02e-9)
    clock = synthetic.clock(time)
    ahead = np.mod(time - 206e-9, 40e-9)
    pattern = np.where((time >= 206e-9) & (ahead < 20e-9), TRIP + 2e-3, TRIP - 2e-3)
    out = np.zeros_like(time)
    level = 0.0
    rises = falls = 0
    for index, t_fall in enumerate(np.arange(215e-9, 1300e-9, 20e-9)):
        if toggles is not None and index >= toggles:
            break
        new = synthetic.VDD if index % 2 == 0 else 0.0
        if new > level:
            delay = rise_delays[rises % len(rise_delays)]
            rises += 1
        else:
            delay = fall_delays[falls % len(fall_delays)]
            falls += 1
        out[time >= t_fall + delay] = new
        level = new
    return {"time": time, "v(vdd)": np.full_like(time, synthetic.VDD), "v(clk)": clock,
            "v(pattern)": pattern, "v(out)": out}


@pytest.mark.parametrize("rise, fall", [(1.4e-9, 2.5e-9), (2.5e-9, 1.4e-9)])
def test_worst_edge_in_both_orders(rise, fall):
    # the worst edge of each kind is one of several unequal ones
    data = square_run([0.9e-9, rise, 1.1e-9], [1.0e-9, 0.8e-9, fall, 1.2e-9])
    figures = dict(analyse(data))
    assert figures["delay_rise_ns"] == pytest.approx(rise * 1e9, abs=0.03)
    assert figures["delay_fall_ns"] == pytest.approx(fall * 1e9, abs=0.03)
    assert figures["delay_ns"] == pytest.approx(2.5, abs=0.03)


def test_expected_level_follows_the_pattern():
    # OUT that answers every evaluation with the opposite decision is no delay at all
    data = square_run([1e-9], [1e-9])
    data["v(pattern)"] = 2 * TRIP - data["v(pattern)"]
    with pytest.raises(MeasurementError):
        analyse(data)


def test_output_stuck_fails():
    data = square_run([1e-9], [1e-9])
    data["v(out)"][:] = 0.0
    with pytest.raises(MeasurementError):
        analyse(data)


def test_output_that_stops_toggling_fails():
    # OUT answers 2 of the 54 evaluations
    data = square_run([1e-9], [1e-9], toggles=2)
    with pytest.raises(MeasurementError, match="does not go high"):
        analyse(data)


def test_output_a_period_late_fails():
    # each decision lands 5 ns after the next evaluation
    data = square_run([25e-9], [25e-9])
    with pytest.raises(MeasurementError):
        analyse(data)


def test_glitch_counts_until_out_settles():
    # OUT rises 1 ns after the evaluation at 415 ns, drops back at 3 ns and rises again at 6 ns
    data = square_run([1e-9], [1e-9])
    time = data["time"]
    data["v(out)"][(time >= 418e-9) & (time < 421e-9)] = 0.0
    figures = dict(analyse(data))
    assert figures["delay_rise_ns"] == pytest.approx(6.0, abs=0.03)
    assert figures["delay_fall_ns"] == pytest.approx(1.0, abs=0.03)


def test_output_that_leaves_its_level_fails():
    # The last evaluation (1275 ns) asks for low. OUT falls, then rises again before 1295 ns.
    data = square_run([1e-9], [1e-9])
    time = data["time"]
    data["v(out)"][time >= 1285e-9] = synthetic.VDD
    with pytest.raises(MeasurementError, match="does not go low"):
        analyse(data)


def test_delay_just_within_the_period_is_measured():
    figures = dict(analyse(square_run([19e-9], [1e-9])))
    assert figures["delay_rise_ns"] == pytest.approx(19.0, abs=0.03)
    assert figures["delay_ns"] == pytest.approx(19.0, abs=0.03)


@pytest.mark.parametrize("name", ["v(pattern)", "v(out)", "v(clk)"])
def test_missing_vector_fails(name):
    data = square_run([1e-9], [1e-9])
    del data[name]
    with pytest.raises(MeasurementError):
        analyse(data)


def test_flat_pattern_fails():
    data = square_run([1e-9], [1e-9])
    data["v(pattern)"][:] = TRIP
    with pytest.raises(MeasurementError):
        analyse(data)


@pytest.mark.parametrize("offset", [3.1e-3, -12.0e-3])
def test_open_offset_sign(offset):
    # The trip point is the input that cancels the offset. The fine ramp moves 0.1 mV a cycle.
    assert offset_analyse(synthetic.open_run(offset)) == pytest.approx(-offset * 1e3, abs=0.06)


def test_fine_ramp_that_misses_the_trip_point_fails():
    # A coarse search 3 mV out leaves the trip point off the fine ramp's +-1.2 mV.
    with pytest.raises(MeasurementError, match="never changes"):
        offset_analyse(synthetic.open_run(3.1e-3, center=-3.1e-3 + 3e-3))
