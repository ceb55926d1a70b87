from dataclasses import replace

import pytest

from model import votes
from model.zcd_model import LoopParameters

IDEAL = LoopParameters(packet_ratio=64.0, injection=0.0, gt=0.2, vos=0.0, noise=0.0)


@pytest.mark.parametrize("windows", [0, 2, 5])
def test_each_window_adds_its_four_decisions(windows):
    # from the preset at vmid: 4 shorted cycles, one coarse packet, 16 fine ones, the
    # ending reversal, then the windows
    assert votes.cycles_at(IDEAL, 0.0, windows, samples=4) == (22 + 4 * windows, 22 + 4 * windows)


def test_offset_beyond_the_range_is_a_failed_cell():
    assert votes.cycles_at(IDEAL, 0.05, 2, samples=4) is None
    assert votes.cell(None) == "FAIL"
    assert votes.cell((40, 47)) == "40 / 47"


def test_ends_take_longer_than_balance():
    noisy = replace(IDEAL, noise=0.3e-3)
    balance = votes.cycles_at(noisy, 0.0, 2)
    for end in (20e-3, -20e-3):
        median, largest = votes.cycles_at(noisy, end, 2)
        assert median > balance[0]
        assert largest >= median


def test_table_has_a_row_for_each_count(monkeypatch):
    monkeypatch.setattr(votes, "compare", lambda params: [(k, 0.4, 0, [(30, 31), (70, 72), None])
                                                         for k in votes.WINDOW_COUNTS])
    lines = votes.table([("tt", replace(IDEAL, preset=0.397))]).splitlines()
    assert len(lines) == 2 + len(votes.WINDOW_COUNTS)
    assert lines[2] == "| tt | 0 | -3.0 | 0.400 | 0 | 30 / 31 | 70 / 72 | FAIL |"
