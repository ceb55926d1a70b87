"""Trim-range search: the open trip point, then two calibrations against VCAL beyond it.

Runs as a command bench. It builds its decks from signoff's header and cell netlist,
runs ngspice one deck at a time in $SIGNOFF_DIR, and prints the figures.
"""

import os
import re
import subprocess
import sys

import numpy as np

from measure import calibrate, offset
from measure.rawfile import RawFileError, read_raw
from measure.waveform import MeasurementError, figure, vector

TARGET_MV = 22.0        # VCAL beyond the open trip point, a little past the 20 mV row
CYCLE_LIMIT = 200


def deck_text(root, source, header, netlist, parameters=None):
    with open(os.path.join(root, source)) as handle:
        lines = handle.read().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", root)
    for name, value in (parameters or {}).items():
        body, count = re.subn(rf"^\.param {name} = .*$", f".param {name} = {value:.6g}", body, flags=re.M)
        if count != 1:
            raise MeasurementError(f"{source} has no line '.param {name} = ...'")
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def run(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice failed on {name}.sp, see {name}.log")


def calibrated_trip(data):
    """(trip point in mV, cycles) after a calibration, or (None, reason) when it did not converge."""
    time = vector(data, "time")
    half = 0.5 * float(np.median(vector(data, "v(vdd)")[time > time[-1] / 2]))
    rising, falling, period = calibrate.clock_edges(time, vector(data, "v(clk)"), half)
    cycles, failed = calibrate.calibration(time, vector(data, "v(en)"), vector(data, "v(done)"),
                                           vector(data, "v(fail)"), rising, half)
    if failed:
        return None, "the calibration ended in FAIL or never raised DONE"
    if cycles > CYCLE_LIMIT:
        return None, f"DONE came after {cycles} cycles"
    vin = vector(data, "v(pattern)") - vector(data, "v(inn_src)")
    window = calibrate.phase_window(time, vector(data, "v(phase)"), 2.0)
    trip = calibrate.trip_point(time, vin, vector(data, "v(out)"), falling, period, window, half)
    return trip * 1e3, cycles


def side_figures(data, label, sign, trip_open):
    """Figures of one calibration on one side of the open trip point, and the reason for none.

    sign is +1 above the open trip point and -1 below it, so a trim that reaches its target
    gives a positive figure on both sides.
    """
    trip, cycles = calibrated_trip(data)
    if trip is None:
        return [], f"trim_{label}_mv: {cycles}"
    return [(f"cycles_{label}", cycles), (f"trim_{label}_mv", sign * (trip - trip_open))], None


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        run(folder, "open", deck_text(root, "benches/offset_open.sp", header, netlist))
        trip_open = offset.analyse(read_raw(os.path.join(folder, "offset_open.raw")))
        print(figure("trip_open_mv", trip_open))
        missing = []
        for label, sign in (("up", +1), ("down", -1)):
            target = trip_open + sign * TARGET_MV
            parameters = {"vcal_offset": target * 1e-3, "ramp_center": target * 1e-3}
            run(folder, f"trim_{label}", deck_text(root, "benches/trim_range.sp", header, netlist, parameters))
            figures, reason = side_figures(read_raw(os.path.join(folder, "trim_range.raw")),
                                           label, sign, trip_open)
            for name, value in figures:
                print(figure(name, value))
            if reason:
                missing.append(reason)
    except (RawFileError, MeasurementError, KeyError) as error:
        print(f"trim_range: {error}", file=sys.stderr)
        return 1
    for reason in missing:
        print(f"trim_range: not measured, {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
