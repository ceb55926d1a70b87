import os

import numpy as np
import pytest

from measure.rawfile import RawFileError, read_raw

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_binary_and_ascii_agree():
    binary = read_raw(case("small_binary.raw"))
    ascii_ = read_raw(case("small_ascii.raw"))
    assert list(binary) == ["time", "v(a)", "i(vsup)"]
    for name in binary:
        np.testing.assert_allclose(binary[name], ascii_[name], rtol=1e-12, atol=1e-18)
    np.testing.assert_allclose(binary["v(a)"], np.sin(binary["time"] * 1e6))
    assert binary["i(vsup)"][3] == pytest.approx(-1e-4)


def test_file_written_by_ngspice():
    data = read_raw(case("ngspice_rc.raw"))
    assert data["time"][-1] == pytest.approx(10e-9, rel=1e-6)
    # RC of 1 ns: at 3 ns after the 1 ns edge the node is within 5 % of its final value
    at = np.interp(4e-9, data["time"], data["v(b)"])
    assert 0.9 < at < 1.0


@pytest.mark.parametrize("name", ["truncated.raw", "garbled.raw", "no_such_file.raw"])
def test_bad_files_fail(name):
    with pytest.raises(RawFileError):
        read_raw(case(name))


def test_truncated_ascii_fails(tmp_path):
    text = open(case("small_ascii.raw"), "rb").read()
    path = tmp_path / "cut.raw"
    path.write_bytes(text[: len(text) // 2])
    with pytest.raises(RawFileError):
        read_raw(str(path))
