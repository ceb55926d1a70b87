"""Residual levers compared on the loop model, each against the same fitted corner and noise.

The built design runs on model/zcd_model.py, as the model bench does. The levers not built
run on calibrate_with below, whose fine=True case is the built design again.
"""

import argparse
import json
import os
import sys

import numpy as np

from model import distribution
from model.zcd_model import MAX_STEPS, SETTLE_CYCLES, DITHER_CYCLES, LoopParameters, offset, packet

WINDOW_SPAN = 2 * DITHER_CYCLES + 1


def calibrate_with(params, vos, rng, preset=None, votes=1, fine=False, hold="reversal"):
    """Calibrations under one set of levers, many samples at once.

    preset: vh at the first packet (None starts from 0 V). votes: decisions per packet once
    the loop dithers, the packet going the majority's way. fine: fine packets from the first
    reversal on. hold: "reversal" raises DONE at the first reversal after the window that ends
    a run in the more frequent direction, "balanced" steers back to the state of the window
    whose decisions were most evenly split. Returns cycles (-1 on FAIL) and residual (V).
    """
    samples = vos.size
    lanes = np.arange(samples)
    vh = np.full(samples, 0.0 if preset is None else preset)
    cycles = np.full(samples, SETTLE_CYCLES)
    steps = np.zeros(samples, dtype=int)
    last_down = np.zeros(samples, dtype=bool)
    dithering = np.zeros(samples, dtype=bool)
    window = np.zeros(samples, dtype=int)
    balance = np.zeros(samples, dtype=int)
    tally = np.zeros(samples, dtype=int)
    count = np.zeros(samples, dtype=int)
    position = np.zeros(samples, dtype=int)
    ups = np.zeros((samples, WINDOW_SPAN), dtype=int)
    downs = np.zeros((samples, WINDOW_SPAN), dtype=int)
    done = np.zeros(samples, dtype=bool)
    failed = np.zeros(samples, dtype=bool)

    for _ in range(SETTLE_CYCLES + 8 * MAX_STEPS):
        running = ~done
        if not running.any():
            break
        cycles[running] += 1
        decision = offset(vh, params, vos) + params.noise * rng.standard_normal(samples) > 0.0

        # VOTES
        needed = np.where(dithering, votes, 1)
        tally += np.where(decision, 1, -1) * running
        count += running
        ready = running & (count >= needed)
        want_down = tally > 0
        if hold == "balanced":
            index = np.clip(position + DITHER_CYCLES, 0, WINDOW_SPAN - 1)
            counted = ready & dithering & (window < DITHER_CYCLES)
            ups[lanes[counted], index[counted]] += ~want_down[counted]
            downs[lanes[counted], index[counted]] += want_down[counted]

        # RULES
        reversal = ready & (steps > 0) & (want_down != last_down)
        window_full = window >= DITHER_CYCLES
        if hold == "reversal":
            ends_majority = (balance == 0) | np.where(last_down, balance < 0, balance > 0)
            finish = ready & dithering & window_full & reversal & ends_majority
        else:
            finish = ready & dithering & window_full
        give_up = ready & ~finish & (steps >= MAX_STEPS)

        # BALANCED HOLD
        # The sequencer steers back one packet a cycle to the state whose up and down
        # decisions differ least, the most visited of those. It counts packets, so a
        # return lands off the state it left where up and down packets differ.
        if hold == "balanced" and finish.any():
            visits = ups + downs
            split = np.where(visits > 0, np.abs(ups - downs), np.iinfo(int).max)
            for lane in lanes[finish]:
                best = np.flatnonzero(split[lane] == split[lane].min())
                target = best[np.argmax(visits[lane, best])] - DITHER_CYCLES
                for _ in range(abs(target - position[lane])):
                    rail = params.vu if target > position[lane] else params.vl
                    vh[lane] = packet(vh[lane], rail, params, fine)
                    cycles[lane] += 1
        done |= finish | give_up
        failed |= give_up

        # PACKET
        move = ready & ~(finish | give_up)
        small = fine & (dithering | reversal)
        rails = np.where(want_down, params.vl, params.vu)
        vh = np.where(move & small, packet(vh, rails, params, fine=True), vh)
        vh = np.where(move & ~small, packet(vh, rails, params), vh)
        counted = move & (dithering | reversal) & ~window_full
        dithering |= counted
        window += counted
        balance += np.where(counted, np.where(want_down, -1, 1), 0)
        position += np.where(move & (dithering | reversal), np.where(want_down, -1, 1), 0)
        steps += move
        last_down = np.where(move, want_down, last_down)
        tally = np.where(ready, 0, tally)
        count = np.where(ready, 0, count)

    return np.where(failed | ~done, -1, cycles), offset(vh, params, vos)


LEVERS = (
    ("coarse packets only", dict()),
    ("preset of vh", dict(preset="vmid")),
    ("preset, majority of 3", dict(preset="vmid", votes=3)),
    ("preset, majority of 5", dict(preset="vmid", votes=5)),
    ("preset, balanced hold", dict(preset="vmid", hold="balanced")),
    ("preset, fine pair, majority of 3", dict(preset="vmid", fine=True, votes=3)),
)


def compare(params, samples, seed):
    """One table row a lever: failures, percentiles, worst, share above 0.75 mV and the worst cycles."""
    _, cycles, residual, _ = distribution.distribution(params, samples, seed)
    rows = [("built: fine packet pair (loop model)", dict(distribution.summary(cycles, residual)))]
    rows[0][1]["above_stretch_pct"] = 100.0 * float(np.mean(np.where(cycles >= 0, np.abs(residual), np.inf) > 0.75e-3))
    for name, levers in LEVERS:
        options = dict(levers)
        if options.get("preset") == "vmid":
            options["preset"] = params.vmid
        rng = np.random.default_rng(seed)
        vos = rng.uniform(-distribution.TRIM_SPAN, distribution.TRIM_SPAN, samples)
        cycles, residual = calibrate_with(params, vos, rng, **options)
        figures = dict(distribution.summary(cycles, residual))
        held = np.where(cycles >= 0, np.abs(residual), np.inf)
        figures["above_stretch_pct"] = 100.0 * float(np.mean(held > 0.75e-3))
        rows.append((name, figures))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.levers")
    parser.add_argument("params", nargs="+", help="model_params.json of the model bench, one a corner")
    parser.add_argument("--noise-uv", type=float, help="noise in place of each corner's own, uV rms")
    parser.add_argument("--samples", type=int, default=distribution.SAMPLES)
    parser.add_argument("--seed", type=int, default=distribution.SEED)
    options = parser.parse_args(argv)

    print("| corner | noise (uV) | lever | p99 (mV) | p99.9 (mV) | worst (mV) | above 0.75 mV (%) | cycles, worst | failures |")
    print("|---|---|---|---|---|---|---|---|---|")
    for path in options.params:
        with open(path) as handle:
            params = LoopParameters.from_dict(json.load(handle))
        if options.noise_uv is not None:
            params = LoopParameters.from_dict({**params.to_dict(), "noise": options.noise_uv * 1e-6})
        corner = os.path.basename(os.path.dirname(os.path.abspath(path)))
        for name, figures in compare(params, options.samples, options.seed):
            print(f"| {corner} | {params.noise * 1e6:.0f} | {name} | {figures['residual_p99_mv']:.2f} | "
                  f"{figures['residual_p999_mv']:.2f} | {figures['residual_max_mv']:.2f} | "
                  f"{figures['above_stretch_pct']:.2f} | {figures.get('cycles_max', '-')} | {figures['failures']} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
