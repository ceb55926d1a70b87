import argparse
import csv
import json
import sys

import numpy as np
from scipy import stats

from measure.waveform import figure
from model import zcd_model

TRIM_SPAN = 20e-3           # offsets are drawn across the specification's trim range, V
RESIDUAL_LIMIT = 1.5e-3     # the specification's residual offset, V
SAMPLES = 10000
SEED = 7


def failure_bound(failures, samples, confidence=0.95):
    """One-sided Clopper-Pearson upper bound on the failure rate."""
    if failures >= samples:
        return 1.0
    return float(stats.beta.ppf(confidence, failures + 1, samples - failures))


def distribution(params, samples=SAMPLES, seed=SEED, span=TRIM_SPAN, vote_windows=zcd_model.VOTE_WINDOWS):
    """Calibrations of samples whose offsets lie uniformly across +-span, each with its own noise."""
    rng = np.random.default_rng(seed)
    vos = rng.uniform(-span, span, samples)
    cycles, residual, vh = zcd_model.run(params, vos=vos, samples=samples, rng=rng, vote_windows=vote_windows)
    return vos, cycles, residual, vh


def summary(cycles, residual):
    """Figures of a distribution as (name, value) pairs. A failed calibration counts as beyond every bound."""
    converged = cycles >= 0
    held = np.where(converged, np.abs(residual), np.inf) * 1e3
    beyond = int(np.count_nonzero(held > RESIDUAL_LIMIT * 1e3))
    figures = [
        ("samples", cycles.size),
        ("failures", int(np.count_nonzero(~converged))),
        ("residual_p99_mv", float(np.percentile(held, 99, method="higher"))),
        ("residual_p999_mv", float(np.percentile(held, 99.9, method="higher"))),
        ("residual_max_mv", float(np.max(held))),
        ("beyond_limit", beyond),
        ("failure_rate_95pct_upper", failure_bound(beyond, cycles.size)),
    ]
    if converged.any():
        figures.append(("cycles_max", int(np.max(cycles[converged]))))
    return figures


def write_csv(path, vos, cycles, residual, vh):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sample", "vos_mv", "cycles_to_done", "residual_mv", "vh_v"])
        for index in range(vos.size):
            count = "" if cycles[index] < 0 else int(cycles[index])
            writer.writerow([index, f"{vos[index] * 1e3:.4f}", count,
                             f"{residual[index] * 1e3:.4f}", f"{vh[index]:.6f}"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.distribution",
                                     description="Residual offset after calibration over offsets across the trim range.")
    parser.add_argument("params", help="fitted parameters (model_params.json of the model bench)")
    parser.add_argument("out", help="CSV of the samples")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=SEED)
    options = parser.parse_args(argv)

    with open(options.params) as handle:
        params = zcd_model.LoopParameters.from_dict(json.load(handle))
    vos, cycles, residual, vh = distribution(params, options.samples, options.seed)
    write_csv(options.out, vos, cycles, residual, vh)
    for name, value in summary(cycles, residual):
        print(figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
