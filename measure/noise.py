"""Load resistors' share of the preamplifier noise, from the noise bench's integrated totals."""

import os
import re
import sys

import numpy as np

from measure.rawfile import RawFileError, read_raw
from measure.waveform import MeasurementError, figure, vector

RESISTOR_PARTS = (".rbody", ".rhead")   # noise sources of the kit's poly resistor model
SWITCHES = ("onoise_total.m.xswp.msky130_fd_pr__nfet_01v8", "onoise_total.m.xswn.msky130_fd_pr__nfet_01v8")


def unwrapped(totals):
    """ngspice writes the integrated totals as voltages, v(onoise_total) and so on."""
    return {name[2:-1] if name.startswith("v(") and name.endswith(")") else name: values
            for name, values in totals.items()}


def load_share(totals, gain):
    """(loads' input-referred noise in V, loads' share of the preamplifier's noise power in %)."""
    totals = unwrapped(totals)
    total = float(vector(totals, "onoise_total")[0]) ** 2
    switches = sum(float(vector(totals, name)[0]) ** 2 for name in SWITCHES)
    loads = sum(float(values[0]) ** 2 for name, values in totals.items()
                if name.startswith("onoise_total_r.xpre.") and name.endswith(RESISTOR_PARTS))
    if loads <= 0:
        raise MeasurementError("no load resistor noise in the totals")
    preamp = total - switches
    if preamp <= 0:
        raise MeasurementError("the switches carry all the output noise")
    return np.sqrt(loads) / gain, 100.0 * loads / preamp


def printed_gain(log):
    found = re.findall(r"^noise_gain = (\S+)$", log, re.M)
    if not found:
        raise MeasurementError("the noise log prints no noise_gain")
    gain = float(found[-1])
    if not np.isfinite(gain) or gain <= 0:
        raise MeasurementError(f"noise_gain = {found[-1]}")
    return gain


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            gain = printed_gain(handle.read())
        loads, share = load_share(read_raw(os.path.join(folder, "noise_totals.raw")), gain)
    except (OSError, ValueError, RawFileError, MeasurementError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(figure("loads_noise_uv", loads * 1e6))
    print(figure("loads_share_pct", share))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
