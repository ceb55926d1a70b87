import json
import math
import os
import re
import sys
from dataclasses import replace

from measure import calibrate, offset
from measure.rawfile import RawFileError, read_raw
from measure.trim_range import deck_text, run
from measure.waveform import MeasurementError, figure
from model import distribution, refresh, zcd_model

BLOCK_BENCHES = (
    ("pump", "benches/pump.sp", ("packet_ratio", "injection_mv", "fine_ratio", "fine_injection_mv", "vmid_v",
                                  "preset_landing_v")),
    ("preamp_dc", "benches/preamp_dc.sp", ("gt",)),
    ("noise", "benches/noise.sp", ("preamp_noise_uv", "inswitch_noise_uv", "noise_gain")),
    ("latch", "benches/latch.sp", ("latch_noise_uv",)),
    ("pump_hold", "benches/pump_hold.sp", ("leak_pa", "hold_pf", "leak_vl_pa", "leak_vmid_pa", "leak_vu_pa")),
)

CYCLE_SAMPLES = 200
CYCLE_SEED = 1

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def parse_figures(text, names, source="log"):
    """The named "name = value" figures of an ngspice log; the last line of a name counts."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    figures = {}
    for name in names:
        if name not in found:
            raise MeasurementError(f"{source} prints no {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise MeasurementError(f"{source} prints {name} = {found[name]}, not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{source} prints {name} = {found[name]}")
        figures[name] = value
    return figures


def block_figures(root, folder, header, netlist):
    figures = {}
    for name, source, wanted in BLOCK_BENCHES:
        run(folder, name, deck_text(root, source, header, netlist))
        with open(os.path.join(folder, f"{name}.log")) as handle:
            printed = parse_figures(handle.read(), wanted, f"{name}.log")
        figures.update({f"{name}.{key}": value for key, value in printed.items()})

    run(folder, "offset_open", deck_text(root, "benches/offset_open.sp", header, netlist))
    figures["offset_open.offset_mv"] = offset.analyse(read_raw(os.path.join(folder, "offset_open.raw")))
    return figures


def transistor_cycles(root, folder, header, netlist, noise):
    """Cycles to DONE of the calibrate bench, its seeded noise set to the model's own.

    The run stops once the pattern starts, three cycles after DONE, since only the
    calibration is compared. Both start from the preset.
    """
    run(folder, "calibrate", deck_text(root, "benches/calibrate.sp", header, netlist,
                                       {"noise_rms": noise, "stop_after_done": 1}))
    data = read_raw(os.path.join(folder, "calibrate.raw"))
    time, half, rising, _, _ = calibrate.run_edges(data)
    cycles, failed = calibrate.run_calibration(data, time, rising, half)
    if failed:
        raise MeasurementError("the transistor calibration ended in FAIL or never raised DONE")
    return cycles


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        # FIT AT THIS CORNER
        figures = block_figures(root, folder, header, netlist)
        params = zcd_model.fit(figures)
        with open(os.path.join(folder, "model_params.json"), "w") as handle:
            json.dump(params.to_dict(), handle, indent=2)
        print(figure("packet_ratio", params.packet_ratio))
        print(figure("injection_mv", params.injection * 1e3))
        print(figure("fine_ratio", params.fine_ratio))
        print(figure("gt", params.gt))
        print(figure("preset_mv", (params.preset - params.vmid) * 1e3))
        print(figure("offset_mv", figures["offset_open.offset_mv"]))
        print(figure("noise_uv", params.noise * 1e6))
        print(figure("leak_pa", params.leak * 1e12))

        # MODEL
        _, cycles, residual, _ = distribution.distribution(params)
        for name, value in distribution.summary(cycles, residual):
            print(figure(name, value))

        # REFRESH WINDOWS
        for name, value in refresh.bench_figures(replace(params, noise=refresh.BENCH_NOISE)):
            print(figure(name, value))

        model = zcd_model.median_cycles(params, CYCLE_SAMPLES, CYCLE_SEED)
        if model is None:
            raise MeasurementError(f"most of {CYCLE_SAMPLES} model calibrations end in FAIL")

        # TRANSISTORS
        transistor = transistor_cycles(root, folder, header, netlist, params.noise)
    except (RawFileError, MeasurementError, KeyError, ValueError, RuntimeError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(figure("model_cycles", model))
    print(figure("transistor_cycles", transistor))
    print(figure("cycles_error_pct", 100.0 * abs(model - transistor) / transistor))
    return 0


if __name__ == "__main__":
    sys.exit(main())
