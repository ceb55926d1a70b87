import numpy as np
import pytest

from model import refresh
from model.zcd_model import LoopParameters

QUIET = LoopParameters(fine_ratio=199.0, fine_injection=0.0, leak=0.0, gt=0.2, vos=0.0, noise=0.0)
FINE_STEP = 0.2 * (0.4 - 0.2) / 200          # first down step from vmid at the input, 0.2 mV


def run(params, residual, decisions=4, agree=4, spacing=2500, count=20, lanes=1, seed=3):
    rng = np.random.default_rng(seed)
    vh = np.full(lanes, params.vmid)
    return refresh.windows(params, vh, np.full(lanes, residual), spacing, decisions, agree, count, rng)


# KNOWN ANSWERS

@pytest.mark.parametrize("steps", [1, 3, 5, 8, 12])
@pytest.mark.parametrize("decisions, agree", [(1, 1), (3, 2), (4, 4)])
def test_offset_of_k_fine_steps_takes_k_windows(steps, decisions, agree):
    # Each down step from vmid is 199/200 of the last, so k steps from (k - 0.4) first steps
    # above balance land within half a step below it, and k - 1 leave it above.
    _, after, packets = run(QUIET, (steps - 0.4) * FINE_STEP, decisions, agree)
    inside = np.flatnonzero(np.abs(after[:, 0]) <= FINE_STEP / 2)
    assert inside[0] + 1 == steps
    assert np.all(packets[:steps, 0] == -1)
    assert np.all(after[:steps - 1, 0] > 0.0) and after[steps - 1, 0] < 0.0
    assert packets[steps, 0] == 1


def test_negative_offset_is_raised():
    _, after, packets = run(QUIET, -2.5 * FINE_STEP)
    assert list(packets[:3, 0]) == [1, 1, 1]
    assert after[2, 0] > 0.0 > after[1, 0]


@pytest.mark.parametrize("decisions", [2, 3, 4, 6])
def test_unanimity_never_moves_on_alternating_decisions(decisions):
    alternating = (np.arange(decisions) % 2 == 0)[:, None]
    flipped = ~alternating
    for looks_positive in (alternating, flipped):
        assert refresh.verdict(looks_positive, decisions)[0] == 0


def test_verdict_direction_and_majority():
    assert refresh.verdict(np.ones((4, 1), dtype=bool), 4)[0] == -1
    assert refresh.verdict(np.zeros((4, 1), dtype=bool), 4)[0] == 1
    three = np.array([[True], [False], [True]])
    assert refresh.verdict(three, 2)[0] == -1
    assert refresh.verdict(~three, 2)[0] == 1
    assert refresh.verdict(np.array([[True], [False], [True], [False]]), 3)[0] == 0
    assert [refresh.majority(count) for count in (1, 2, 3, 4, 6)] == [1, 2, 2, 3, 4]


def test_leakage_alone_drifts_by_leak_over_ch():
    params = LoopParameters(leak=1.2e-12, hold_capacitance=1.5e-12)
    # 50,000 cycles of 20 ns are 1 ms, and 1.2 pA over 1.5 pF is 0.8 V/s
    assert refresh.hold(0.4, params, 50000) == pytest.approx(0.4 + 0.8e-3, rel=1e-12)
    assert refresh.hold(0.4, LoopParameters(leak=-1.2e-12, hold_capacitance=1.5e-12), 50000) == \
        pytest.approx(0.4 - 0.8e-3, rel=1e-12)

    # to the first window: spacing - D - 1 cycles after the start's packet edge
    leaky = LoopParameters(leak=1.2e-12, hold_capacitance=1.5e-12, gt=0.2, noise=0.0)
    before, _, _ = run(leaky, 1e-3, decisions=4, spacing=10006, count=1)
    assert before[0, 0] == pytest.approx(1e-3 + 0.2 * 0.8 * 10001 * 20e-9, rel=1e-9)


# STEP COUNT

def synthetic():
    """Four lanes of start, before and after residuals (mV), the answers for stay = 3 and 0.75 mV."""
    start = np.array([2.0, -2.0, 1.0, 0.5])
    # lane 0 drifts out before window 4 opens, lane 1 is pushed out by the packet of window 3
    after = np.array([
        [1.5, -1.5, 1.0, 0.5],
        [1.0, -1.0, 1.0, 1.0],
        [0.6, -0.8, 1.0, 0.5],
        [0.5, -0.5, 1.0, 0.5],
        [0.5, -0.5, 1.0, 0.5],
        [0.5, -0.5, 1.0, 0.5],
        [0.5, -0.5, 1.0, 0.5],
        [0.5, -0.5, 1.0, 0.5],
    ])
    before = np.array([
        [2.0, -2.0, 1.0, 0.5],
        [1.5, -1.5, 1.0, 0.5],
        [1.0, -1.0, 1.0, 1.0],
        [0.9, -0.7, 1.0, 0.5],
        [0.5, -0.5, 1.0, 0.5],
        [0.5, -0.5, 1.0, 0.5],
        [0.5, -0.5, 1.0, 0.5],
        [0.5, -0.5, 1.0, 0.5],
    ])
    return start * 1e-3, before * 1e-3, after * 1e-3, np.array([4.0, 4.0, np.inf, 3.0])


def test_step_count_takes_the_worse_end_of_each_interval():
    start, before, after, expected = synthetic()
    needed = refresh.windows_to_follow(start, before, after, limit=0.75e-3, stay=3)
    assert np.array_equal(needed, expected)


def test_step_count_in_either_lane_order_and_sign():
    start, before, after, expected = synthetic()
    reversed_lanes = refresh.windows_to_follow(start[::-1], before[:, ::-1], after[:, ::-1], 0.75e-3, 3)
    assert np.array_equal(reversed_lanes, expected[::-1])
    mirrored = refresh.windows_to_follow(-start, -before, -after, 0.75e-3, 3)
    assert np.array_equal(mirrored, expected)


def test_step_count_of_a_history_within_from_the_start():
    start = np.array([0.1e-3])
    level = np.full((5, 1), 0.1e-3)
    assert refresh.windows_to_follow(start, level, level, 0.75e-3, 5)[0] == 0.0
    assert refresh.windows_to_follow(start, level, level, 0.75e-3, 6)[0] == np.inf


def test_largest_spacing_stops_at_the_first_failure():
    assert refresh.max_spacing([(2500, 0.5e-3), (3150, 0.7e-3), (4000, 0.8e-3)]) == 3150
    assert refresh.max_spacing([(2500, 0.5e-3), (3150, 0.9e-3), (4000, 0.5e-3)]) == 2500
    assert refresh.max_spacing([(2500, 0.8e-3)]) == 0


# INPUTS

@pytest.mark.parametrize("decisions, agree, spacing", [
    (0, 0, 2500),       # no decision
    (4, 5, 2500),       # more agreeing than decided
    (4, 2, 2500),       # a tie could move either way
    (4, 4, 5),          # windows overlap
])
def test_bad_window_raises(decisions, agree, spacing):
    with pytest.raises(ValueError):
        run(QUIET, 0.0, decisions, agree, spacing)


def test_window_may_fill_its_spacing():
    before, _, _ = run(QUIET, 0.0, 4, 4, spacing=6, count=2)
    assert before.shape == (2, 1)


def test_chosen_window_is_a_valid_rule():
    refresh.check_window(refresh.REFRESH_DECISIONS, refresh.REFRESH_AGREE, refresh.SPACING)


# FIGURES

def test_figures_are_seeded_and_fail_under_heavy_leakage():
    leaky = LoopParameters(fine_ratio=199.0, leak=-60e-12, hold_capacitance=1.2e-12, noise=0.3e-3)
    first = refresh.bench_figures(leaky, lanes=8)
    again = refresh.bench_figures(leaky, lanes=8)
    assert first == again
    figures = dict(first)
    # 0.2 x 60 pA / 1.2 pF is 10 mV/ms, 0.5 mV a window at 2500 cycles, beyond a 0.2 mV step
    assert figures["refresh_p999_mv"] > 0.75
    assert figures["refresh_max_spacing"] == 0
