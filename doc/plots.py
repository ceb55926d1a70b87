"""Datasheet plots from a sign-off run: python3 -m doc.plots [RUN_FOLDER] [OUT_FOLDER] [PLOT]

RUN_FOLDER is the spec folder of a run (default build/signoff/zcd/spec); the PNG files in
doc/ are written by this script from the run that the datasheet names.
"""

import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure import calibrate, offset, refresh  # noqa: E402
from measure.rawfile import read_raw  # noqa: E402
from measure.waveform import crossings, vector  # noqa: E402

CORNERS = {"tt": "tt, 1.8 V, 27 C", "slow": "ss, 1.62 V, -40 C", "fast": "ff, 1.98 V, 85 C"}


def calibration_plot(run, out):
    """vh from power-up (top) and vh less its held level through the approach, dither and votes (bottom)."""
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 4.8),
                                         gridspec_kw={"height_ratios": [1, 2]})
    for corner, label in CORNERS.items():
        path = os.path.join(run, "calibrate", corner, "calibrate.raw")
        data = read_raw(path)
        time = vector(data, "time")
        half = 0.5 * float(np.median(vector(data, "v(vdd)")))
        t_en = crossings(time, vector(data, "v(en)"), half, +1)[0]
        t_done = crossings(time, vector(data, "v(done)"), half, +1)
        keep = (time >= t_en) & (time <= t_en + 1.4e-6)
        cycles = (time[keep] - t_en) / 20e-9
        vh = vector(data, "v(xdut.xanalog.vh)")[keep]
        top.plot(cycles, vh, label=label, linewidth=1.0)
        held = vh[-1] if not t_done.size else float(np.interp(t_done[0] + 40e-9, time, vector(data, "v(xdut.xanalog.vh)")))
        bottom.plot(cycles, (vh - held) * 1e3, linewidth=1.0, color=top.lines[-1].get_color())
        if t_done.size:
            for axis in (top, bottom):
                axis.axvline((t_done[0] - t_en) / 20e-9, color=top.lines[-1].get_color(), linestyle=":", linewidth=0.8)
    top.axhline(0.2, color="grey", linewidth=0.5)
    top.axhline(0.6, color="grey", linewidth=0.5)
    top.set_ylim(-0.05, 0.65)
    top.set_ylabel("vh (V)")
    top.set_title("Calibration from power-up with Ch at 0 V, DONE dotted", fontsize=10)
    top.legend(loc="lower right", fontsize=7)
    bottom.set_ylim(-8, 8)
    bottom.set_ylabel("vh less held (mV)")
    bottom.set_xlabel("clock cycles from EN")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "calibration.png"), dpi=110)
    plt.close(figure)


def offset_plot(run, out):
    before = [offset.analyse(read_raw(path)) for path in
              sorted(glob.glob(os.path.join(run, "offset_open", "tt_sample_*", "offset_open.raw")))]
    after = []
    for path in sorted(glob.glob(os.path.join(run, "calibrate", "tt_sample_*", "calibrate.raw"))):
        figures, _ = calibrate.analyse(read_raw(path))
        after.append(dict(figures)["trip_point_mv"])
    if not before or not after:
        raise SystemExit(f"plots: no mismatch samples under {run}")
    figure, axis = plt.subplots(figsize=(6.0, 3.2))
    axis.scatter(before, np.full(len(before), 1.0), marker="|", s=300, label="before trim (Ch at vmid)")
    axis.scatter(after, np.full(len(after), 0.0), marker="|", s=300, label="after calibration")
    axis.axvspan(-1.5, 1.5, color="green", alpha=0.08)
    axis.set_yticks([0, 1], ["after", "before"])
    axis.set_ylim(-0.7, 1.7)
    axis.set_xlabel("trip point (mV), 20 mismatch samples at tt")
    axis.set_title(f"Offset sigma {np.std(before, ddof=1):.2f} mV before, {np.std(after, ddof=1):.2f} mV after")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "offset_trim.png"), dpi=110)
    plt.close(figure)


def refresh_plot(run, out, corner="tt"):
    data = read_raw(os.path.join(run, "refresh", corner, "refresh.raw"))
    time = vector(data, "time")
    half = 0.5 * float(np.median(vector(data, "v(vdd)")))
    _, falling, period = calibrate.clock_edges(time, vector(data, "v(clk)"), half)
    phase = vector(data, "v(phase)")
    start = calibrate.phase_window(time, phase, refresh.STEPS[0][1])[0]
    keep = time >= start - 10 * period
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 4.4))

    # TRIP POINT AGAINST VCAL
    vcal = vector(data, "v(vcal_offset)")
    top.plot((time[keep] - start) * 1e6, vcal[keep] * 1e3, color="grey", linewidth=1.0, label="VCAL")
    for _, window_phase, ramp_phase in refresh.STEPS:
        ramp = calibrate.phase_window(time, phase, ramp_phase)
        trip = calibrate.trip_point(time, vector(data, "v(pattern)"), vector(data, "v(out)"), falling, period,
                                    ramp, half)
        level = float(np.interp(ramp[0], time, vcal))
        top.plot((0.5 * (ramp[0] + ramp[1]) - start) * 1e6, (level + trip) * 1e3, "o", color="C3")
    top.plot([], [], "o", color="C3", label="trip point after the windows")
    top.set_ylabel("input (mV)")
    top.legend(loc="upper right", fontsize=8)

    # HELD TRIM AND PACKETS
    bottom.plot((time[keep] - start) * 1e6, vector(data, "v(xdut.xanalog.vh)")[keep], linewidth=1.0)
    for name, color in (("v(xdut.upf)", "C2"), ("v(xdut.dnf)", "C1")):
        edges = crossings(time, vector(data, name), half, +1)
        for edge in edges[edges > start]:
            bottom.axvline((edge - start) * 1e6, color=color, linewidth=0.4, alpha=0.6)
    bottom.set_xlabel("time from the first step (us)")
    bottom.set_ylabel("vh (V)")
    bottom.set_title("fine packets up (green) and down (orange)", fontsize=9)
    figure.suptitle(f"Refresh windows every 10 cycles, {CORNERS[corner]}", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "refresh.png"), dpi=110)
    plt.close(figure)


def sleep_plot(run, out):
    """Supply current of the macro through detection, sleep, wake and sleep with CLK stopped."""
    macro = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(run))), "zcd_macro", "spec")
    data = read_raw(os.path.join(macro, "sleep", "tt", "sleep.raw"))
    time = vector(data, "time")
    current = -vector(data, "i(vdd)", "vdd#branch")
    half = 0.5 * float(np.median(vector(data, "v(vdd)")))
    keep = time > 40e-9
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 4.2),
                                         gridspec_kw={"height_ratios": [1, 2]})
    top.plot(time[keep] * 1e9, vector(data, "v(sleep)")[keep] > half, label="SLEEP", linewidth=1.0)
    top.plot(time[keep] * 1e9, 1.2 + (vector(data, "v(busy)")[keep] > half), label="BUSY", linewidth=1.0)
    top.plot(time[keep] * 1e9, 2.4 + 0.8 * (vector(data, "v(clk)")[keep] > half), label="CLK", linewidth=0.6)
    top.set_yticks([])
    top.legend(loc="upper right", fontsize=7, ncol=3)
    top.set_title("Macro at tt: detection, sleep, wake, sleep with CLK stopped", fontsize=10)
    # Mean over each clock period, falling edge to falling edge
    starts = np.arange(55e-9, time[-1] - 20e-9, 20e-9)
    means = []
    for start in starts:
        grid = np.linspace(start, start + 20e-9, 2001)
        means.append(np.trapezoid(np.interp(grid, time, current), grid) / 20e-9)
    bottom.step(starts * 1e9, np.clip(np.array(means), 1e-9, None) * 1e6, where="post", linewidth=1.0)
    bottom.set_yscale("log")
    bottom.set_ylim(0.005, 500)
    bottom.set_ylabel("VDD current, mean a cycle (uA)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "sleep.png"), dpi=110)
    plt.close(figure)


def main(argv):
    run = argv[1] if len(argv) > 1 else os.path.join("build", "signoff", "zcd", "spec")
    out = argv[2] if len(argv) > 2 else "doc"
    only = argv[3] if len(argv) > 3 else None
    if only in (None, "calibration"):
        calibration_plot(run, out)
    if only in (None, "offset"):
        offset_plot(run, out)
    if only in (None, "refresh"):
        refresh_plot(run, out)
    if only in (None, "sleep"):
        sleep_plot(run, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
