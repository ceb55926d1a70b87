"""Vote windows before DONE compared on the loop model at each fitted corner.

Writes a Markdown table: for each corner and each count K of vote windows, the residual's
99.9th percentile over offsets across the trim range and the cycles to DONE at balance and
at both ends of the specification's +-20 mV, all with the calibrate bench's noise.
"""

import argparse
import json
import os
import sys
from dataclasses import replace

import numpy as np

from model import distribution, zcd_model

WINDOW_COUNTS = (0, 2, 4, 6, 8)
BENCH_NOISE = 0.33e-3       # V rms, the calibrate bench's seeded noise
ENDS = (0.0, 20e-3, -20e-3)  # V, input offsets the trim must cancel
CYCLE_SAMPLES = 200
CYCLE_SEED = 1


def cycles_at(params, vos, vote_windows, samples=CYCLE_SAMPLES, seed=CYCLE_SEED):
    """(median, largest) cycles to DONE over noise samples at one offset; None for a failed sample."""
    cycles, _, _ = zcd_model.run(params, vos=vos, samples=samples, seed=seed, vote_windows=vote_windows)
    if np.any(cycles < 0):
        return None
    return int(np.median(cycles)), int(np.max(cycles))


def compare(params, counts=WINDOW_COUNTS):
    """One row a count: (K, residual p99.9 in mV, failures, and (median, largest) cycles at each of ENDS)."""
    rows = []
    for count in counts:
        _, cycles, residual, _ = distribution.distribution(params, vote_windows=count)
        figures = dict(distribution.summary(cycles, residual))
        rows.append((count, figures["residual_p999_mv"], figures["failures"],
                     [cycles_at(params, vos, count) for vos in ENDS]))
    return rows


def cell(result):
    return "FAIL" if result is None else f"{result[0]} / {result[1]}"


def table(corners):
    """Markdown of compare() for each (corner, params) pair."""
    lines = [
        "| corner | K | landing (mV from vmid) | residual p99.9 (mV) | failures | cycles at balance | cycles at +20 mV | cycles at -20 mV |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, params in corners:
        landing = (params.preset - params.vmid) * 1e3
        for count, p999, failures, cycles in compare(params):
            lines.append(f"| {corner} | {count} | {landing:+.1f} | {p999:.3f} | {failures} | "
                         + " | ".join(cell(result) for result in cycles) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.votes",
                                     description="Vote windows before DONE compared on the loop model.")
    parser.add_argument("params", nargs="+", help="model_params.json of the model bench, one a corner")
    parser.add_argument("--noise-uv", type=float, default=BENCH_NOISE * 1e6,
                        help="input noise of every decision, uV rms")
    parser.add_argument("--own-noise", action="store_true",
                        help="each corner's own noise estimate instead of --noise-uv")
    options = parser.parse_args(argv)

    corners = []
    for path in options.params:
        with open(path) as handle:
            params = zcd_model.LoopParameters.from_dict(json.load(handle))
        corner = os.path.basename(os.path.dirname(os.path.abspath(path)))
        if not options.own_noise:
            params = replace(params, noise=options.noise_uv * 1e-6)
        corners.append((corner, params))
    print(table(corners))
    return 0


if __name__ == "__main__":
    sys.exit(main())
