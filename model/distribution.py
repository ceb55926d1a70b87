import argparse
import csv
import json
import sys

import numpy as np
from scipy import stats

from measure.waveform import figure
from model import zcd_model


def sample_offsets(params, sigma, samples, seed):
    """Mismatch-like offsets around the corner's own, normal with the given sigma (V)."""
    rng = np.random.default_rng(seed)
    return params.vos + sigma * rng.standard_normal(samples), rng


RESIDUAL_LIMIT = 1.5e-3     # the specification's residual offset, V


def failure_bound(failures, samples, confidence=0.95):
    """One-sided Clopper-Pearson upper bound on the failure rate."""
    if failures >= samples:
        return 1.0
    return float(stats.beta.ppf(confidence, failures + 1, samples - failures))


def distribution(params, sigma, samples=10000, seed=7):
    vos, rng = sample_offsets(params, sigma, samples, seed)
    cycles, residual, vh = zcd_model.run(params, vos=vos, samples=samples, rng=rng)
    return vos, cycles, residual, vh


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
                                     description="Residual offset after calibration over mismatch-like offsets.")
    parser.add_argument("params", help="fitted parameters (model_params.json of the model bench)")
    parser.add_argument("out", help="CSV of the samples")
    parser.add_argument("--sigma-mv", type=float, help="offset sigma, default offset_sigma_mv of PARAMS")
    parser.add_argument("--samples", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=7)
    options = parser.parse_args(argv)

    with open(options.params) as handle:
        values = json.load(handle)
    sigma_mv = options.sigma_mv if options.sigma_mv is not None else values.get("offset_sigma_mv")
    if sigma_mv is None:
        print("distribution: no offset sigma, give --sigma-mv or offset_sigma_mv", file=sys.stderr)
        return 1
    params = zcd_model.LoopParameters.from_dict(values)

    vos, cycles, residual, vh = distribution(params, sigma_mv * 1e-3, options.samples, options.seed)
    write_csv(options.out, vos, cycles, residual, vh)

    # SUMMARY
    converged = cycles >= 0
    print(figure("samples", vos.size))
    print(figure("failures", int(np.count_nonzero(~converged))))
    if converged.any():
        held = residual[converged] * 1e3
        print(figure("residual_sigma_mv", float(np.std(held))))
        print(figure("residual_p99_mv", float(np.percentile(np.abs(held), 99))))
        print(figure("residual_max_mv", float(np.max(np.abs(held)))))
        print(figure("cycles_max", int(np.max(cycles[converged]))))
    beyond = int(np.count_nonzero(~converged | (np.abs(residual) > RESIDUAL_LIMIT)))
    print(figure("beyond_limit", beyond))
    print(figure("failure_rate_95pct_upper", failure_bound(beyond, vos.size)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
