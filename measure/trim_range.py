"""Trim-range search: the open trip point, then calibrations against VCAL ever further beyond it.

Runs as a command bench. It builds its decks from signoff's header and cell netlist,
runs ngspice in $SIGNOFF_DIR, one folder and one thread a deck, and prints the figures.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from measure import calibrate, offset
from measure.rawfile import RawFileError, read_raw
from measure.waveform import MeasurementError, figure, vector

# SEARCH
# Offsets of VCAL from the open trip point (mV). The coarse targets run in parallel; the
# fine ones then fill the step above the largest coarse target reached, so the range is
# found to FINE_STEP_MV. The first coarse target is the specification's 20 mV, whose
# cycles to DONE are printed as well.
COARSE_TARGETS_MV = (20.0, 25.0, 30.0)
FINE_STEP_MV = 2.5
SPECIFIED_MV = 20.0
CYCLE_LIMIT = 200
SIDES = (("up", +1), ("down", -1))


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
    time, half, rising, falling, period = calibrate.run_edges(data)
    cycles, failed = calibrate.run_calibration(data, time, rising, half)
    if failed:
        return None, "the calibration ended in FAIL or never raised DONE"
    if cycles > CYCLE_LIMIT:
        return None, f"DONE came after {cycles} cycles"
    vin = vector(data, "v(pattern)") - vector(data, "v(inn_src)")
    window = calibrate.phase_window(time, vector(data, "v(phase)"), 2.0)
    try:
        trip = calibrate.trip_point(time, vin, vector(data, "v(out)"), falling, period, window, half)
    except MeasurementError as error:
        return None, f"no trip point on the ramp around the target ({error})"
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


def target_name(label, target_mv):
    return f"trim_{label}_{target_mv:g}mv".replace(".", "p")


def calibrate_at(root, folder, header, netlist, label, sign, trip_open, target_mv):
    """One calibration against VCAL target_mv beyond the open trip point, in its own folder."""
    name = target_name(label, target_mv)
    where = os.path.join(folder, name)
    os.makedirs(where, exist_ok=True)
    vcal = (trip_open + sign * target_mv) * 1e-3
    run(where, name, deck_text(root, "benches/trim_range.sp", header, netlist,
                               {"vcal_offset": vcal, "ramp_center": vcal}))
    return side_figures(read_raw(os.path.join(where, "trim_range.raw")), label, sign, trip_open)


def fine_targets(results):
    """Targets between the largest coarse target reached and the next, or below the first.

    results maps each coarse target (mV) to True where it was calibrated out.
    """
    reached = [target for target, passed in results.items() if passed]
    steps = int(round((COARSE_TARGETS_MV[1] - COARSE_TARGETS_MV[0]) / FINE_STEP_MV))
    if reached:
        base = max(reached)
    else:
        base = min(results) - steps * FINE_STEP_MV
    return [base + index * FINE_STEP_MV for index in range(1, steps)]


def largest_reached(outcomes):
    """The outcome of the largest target calibrated out, provided every smaller target was too.

    outcomes maps target (mV) to (figures, reason). Returns (target, figures) or (None, reason).
    """
    best = None
    for target in sorted(outcomes):
        figures, reason = outcomes[target]
        if reason is not None:
            if best is None:
                return None, reason
            break
        best = (target, figures)
    return best


def search(root, folder, header, netlist, trip_open, workers):
    """Both ends searched at once: the coarse targets, then the fine ones. Returns outcomes by side."""
    outcomes = {label: {} for label, _ in SIDES}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for stage in ("coarse", "fine"):
            jobs = {}
            for label, sign in SIDES:
                if stage == "coarse":
                    targets = COARSE_TARGETS_MV
                else:
                    passed = {target: outcomes[label][target][1] is None for target in COARSE_TARGETS_MV}
                    targets = fine_targets(passed)
                for target in targets:
                    jobs[(label, target)] = pool.submit(calibrate_at, root, folder, header, netlist,
                                                        label, sign, trip_open, target)
            for (label, target), job in jobs.items():
                outcomes[label][target] = job.result()
    return outcomes


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workers = max(1, min(2 * len(COARSE_TARGETS_MV), os.cpu_count() or 1))
    missing = []
    try:
        run(folder, "open", deck_text(root, "benches/offset_open.sp", header, netlist))
        trip_open = offset.analyse(read_raw(os.path.join(folder, "offset_open.raw")))
        print(figure("trip_open_mv", trip_open))
        outcomes = search(root, folder, header, netlist, trip_open, workers)
    except (RawFileError, MeasurementError, KeyError) as error:
        print(f"trim_range: {error}", file=sys.stderr)
        return 1

    for label, _ in SIDES:
        for target in sorted(outcomes[label]):
            figures, reason = outcomes[label][target]
            print(f"trim_range: {label} {target:g} mV: " + (reason or ", ".join(
                f"{name} {value:.6g}" for name, value in figures)))
        figures, reason = outcomes[label][SPECIFIED_MV]
        if reason is None:
            print(figure(f"cycles_{label}_{SPECIFIED_MV:.0f}mv", dict(figures)[f"cycles_{label}"]))
        else:
            missing.append(f"cycles_{label}_{SPECIFIED_MV:.0f}mv: {reason}")
        best = largest_reached(outcomes[label])
        if best[0] is None:
            missing.append(best[1])
            continue
        target, figures = best
        for name, value in figures:
            print(figure(name, value))
        print(figure(f"target_{label}_mv", target))
        if target == max(outcomes[label]):
            print(f"trim_range: the {label} end reached every target searched, up to {target:.0f} mV")
    for reason in missing:
        print(f"trim_range: not measured, {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
