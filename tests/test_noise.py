import math

import pytest

from measure.noise import load_share, printed_gain
from measure.waveform import MeasurementError


def totals(loads=(3e-6, 4e-6), switch=2e-6, total=13e-6, prefix="xpre.xrp"):
    values = {"v(onoise_total)": [total],
              "v(onoise_total.m.xswp.msky130_fd_pr__nfet_01v8)": [switch],
              "v(onoise_total.m.xswn.msky130_fd_pr__nfet_01v8)": [switch],
              "v(onoise_total.m.xpre.xmp1.msky130_fd_pr__pfet_01v8)": [5e-6]}
    for index, value in enumerate(loads):
        part = "rbody" if index % 2 == 0 else "rhead"
        values[f"v(onoise_total_r.{prefix}.{part})"] = [value]
    return values


@pytest.mark.parametrize("prefix", ["xpre.xrp", "xpre.x36"])
def test_share_of_known_totals_under_either_name(prefix):
    # loads 3 and 4 uV add to 5 uV; the preamplifier alone is 13^2 - 2 * 2^2 = 161 uV^2
    noise, share = load_share(totals(prefix=prefix), gain=2.5)
    assert noise == pytest.approx(5e-6 / 2.5)
    assert share == pytest.approx(100 * 25 / 161)


def test_no_load_noise_fails():
    with pytest.raises(MeasurementError, match="load"):
        load_share(totals(loads=()), gain=2.5)


def test_gain_from_the_log():
    assert printed_gain("noise_gain = 2.82412\npreamp_noise_uv = 214.8\n") == pytest.approx(2.82412)
    for garbled in ("", "noise_gain = nan\n", "noise_gain = -1\n"):
        with pytest.raises((MeasurementError, ValueError)):
            printed_gain(garbled)
    assert math.isfinite(printed_gain("noise_gain = 1e0\n"))
