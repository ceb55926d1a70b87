import numpy as np
import pytest

from measure.delay import analyse
from measure.offset import analyse as offset_analyse
import synthetic


def square_run(rise_delay, fall_delay):
    """OUT that follows an alternating decision with separate delays for its two edges."""
    time = np.arange(0.0, 1300e-9, 0.02e-9)
    clock = synthetic.clock(time)
    falls = np.arange(15e-9, 1300e-9, 20e-9)
    out = np.zeros_like(time)
    level = 0.0
    for index, t_fall in enumerate(falls):
        new = synthetic.VDD if index % 2 == 0 else 0.0
        delay = rise_delay if new > level else fall_delay
        out[time >= t_fall + delay] = new
        level = new
    return {"time": time, "v(vdd)": np.full_like(time, synthetic.VDD), "v(clk)": clock,
            "v(pattern)": np.zeros_like(time), "v(out)": out}


@pytest.mark.parametrize("rise, fall", [(1.2e-9, 2.5e-9), (2.5e-9, 1.2e-9)])
def test_worst_edge_in_both_orders(rise, fall):
    figures = dict(analyse(square_run(rise, fall)))
    assert figures["delay_rise_ns"] == pytest.approx(rise * 1e9, abs=0.03)
    assert figures["delay_fall_ns"] == pytest.approx(fall * 1e9, abs=0.03)
    assert figures["delay_ns"] == pytest.approx(2.5, abs=0.03)


def test_output_stuck_fails():
    data = square_run(1e-9, 1e-9)
    data["v(out)"][:] = 0.0
    with pytest.raises(ValueError):
        analyse(data)


@pytest.mark.parametrize("offset", [3.1e-3, -12.0e-3])
def test_open_offset_sign(offset):
    time = np.arange(0.0, 3300e-9, 0.05e-9)
    pattern = np.interp(time, [0, 206e-9, 3206e-9, 3300e-9], [-30e-3, -30e-3, 30e-3, 30e-3])
    phase = np.where((time >= 206e-9) & (time < 3206e-9), 2.0, 0.0)
    data = {"time": time, "v(vdd)": np.full_like(time, synthetic.VDD), "v(clk)": synthetic.clock(time),
            "v(pattern)": pattern, "v(inn)": np.zeros_like(time),
            "v(out)": synthetic.comparator(time, pattern, offset), "v(phase)": phase}
    # the trip point is the input that cancels the offset; the ramp moves 0.4 mV a cycle
    assert offset_analyse(data) == pytest.approx(-offset * 1e3, abs=0.25)
