import numpy as np

from model import zcd_model
from model.zcd_model import offset, packet

# CHOSEN WINDOW
REFRESH_DECISIONS = 4       # D, evaluations counted a window (sequencer RefreshDecisions)
REFRESH_AGREE = 4           # A, of them needed for a packet (sequencer RefreshAgree)

# FIGURES
BENCH_NOISE = 0.33e-3       # V rms, the refresh bench's seeded noise
SPACING = 2500              # cycles, one window per hundred cycles of a 2 MHz buck
LIGHT_LOAD_SPACING = 800    # cycles, a window in every fourth wake of a 200-cycle sleep pattern
HELD_LIMIT = 0.75e-3        # V, the stretch residual
STEP = 2.5e-3               # V, offset step the refresh bench applies
STAY = 20                   # windows the residual must then stay within HELD_LIMIT
STEP_WINDOWS = 200          # windows simulated after a step
SECOND = 1.0                # s, held residual simulated over this time
TRIM_SPAN = 20e-3           # V, offsets calibrated before a refresh run
LANES = 64
SEED = 11

# Renard R10 series from 2500 cycles (50 us) to 1e6 cycles (20 ms).
RENARD = (1.0, 1.25, 1.6, 2.0, 2.5, 3.15, 4.0, 5.0, 6.3, 8.0)
SPACING_GRID = tuple(int(round(mantissa * 10 ** decade)) for decade in (3, 4, 5) for mantissa in RENARD
                     if mantissa * 10 ** decade >= 2500) + (1000000,)


def majority(decisions):
    """Agreement a majority of decisions needs; for two decisions it is both."""
    return decisions // 2 + 1


def check_window(decisions, agree, spacing):
    if decisions < 1:
        raise ValueError(f"a window needs at least one decision, not {decisions}")
    if not decisions // 2 < agree <= decisions:
        raise ValueError(f"agreement {agree} of {decisions} decisions must be a majority and at most all")
    if spacing < 2 + decisions:
        raise ValueError(f"windows every {spacing} cycles overlap, a window is {2 + decisions} cycles")


# HOLD AND WINDOW

def hold(vh, params, cycles):
    """vh after cycles of leakage into Ch."""
    return vh + params.leak / params.hold_capacitance * params.period * cycles


def verdict(looks_positive, agree):
    """Packet of a window from its decisions (axis 0): -1 down, +1 up, 0 none."""
    positive = looks_positive.sum(axis=0)
    negative = looks_positive.shape[0] - positive
    return np.where(positive >= agree, -1, np.where(negative >= agree, 1, 0))


def windows(params, vh, vos, spacing, decisions, agree, count, rng):
    """Refresh windows on many lanes from held trims vh.

    The start is a packet edge, and every window's packet edge comes spacing cycles after
    the last one. vos broadcasts to (count, lanes), so the offset can step between windows.
    Returns the residual just before each window opens, the residual just after its packet
    edge (both (count, lanes), V) and the packets (-1 down, +1 up, 0 none).
    """
    check_window(decisions, agree, spacing)
    vh = np.array(vh, dtype=float)
    lanes = vh.size
    vos = np.broadcast_to(np.asarray(vos, dtype=float), (count, lanes))
    before = np.empty((count, lanes))
    after = np.empty((count, lanes))
    packets = np.zeros((count, lanes), dtype=np.int8)
    evaluations = np.arange(1, decisions + 1)[:, None] + 0.5

    for k in range(count):
        # DRIFT TO E0
        vh = hold(vh, params, spacing - decisions - 1)
        before[k] = offset(vh, params, vos[k])

        # DECISIONS AT E1 + 10 NS TO ED + 10 NS
        seen = offset(hold(vh, params, evaluations), params, vos[k])
        looks_positive = seen + params.noise * rng.standard_normal((decisions, lanes)) > 0.0

        # PACKET AT E(D+1)
        vh = hold(vh, params, decisions + 1)
        packets[k] = verdict(looks_positive, agree)
        rail = np.where(packets[k] < 0, params.vl, params.vu)
        vh = np.where(packets[k] != 0, packet(vh, rail, params, fine=True), vh)
        after[k] = offset(vh, params, vos[k])

    return before, after, packets


def held(start, before, after):
    """Worst residual of each interval between packet edges, the first from the start: (count, lanes), V."""
    edges = np.concatenate([np.asarray(start, dtype=float)[None], after[:-1]])
    return np.maximum(np.abs(edges), np.abs(before))


# START STATE

def calibrated(params, lanes, rng, span=TRIM_SPAN):
    """Held trims and offsets that calibrations leave, offsets uniform across +-span."""
    vos = rng.uniform(-span, span, lanes)
    cycles, _, vh = zcd_model.run(params, vos=vos, samples=lanes, rng=rng)
    if np.any(cycles < 0):
        raise RuntimeError(f"{np.count_nonzero(cycles < 0)} of {lanes} calibrations before a refresh end in FAIL")
    return vh, vos


# FIGURES

def held_p999(params, spacing, decisions, agree, lanes=LANES, seed=SEED, duration=SECOND):
    """99.9th percentile of the held residual over duration (V), windows every spacing cycles.

    Every lane starts where a calibration left it. The held residual of an interval between
    packet edges is the larger of its two ends, because leakage moves it linearly.
    """
    rng = np.random.default_rng(seed)
    vh, vos = calibrated(params, lanes, rng)
    count = max(1, int(round(duration / (spacing * params.period))))
    before, after, _ = windows(params, vh, vos, spacing, decisions, agree, count, rng)
    worst = held(offset(vh, params, vos), before, after)
    return float(np.percentile(worst, 99.9, method="higher"))


def windows_to_follow(start, before, after, limit=HELD_LIMIT, stay=STAY):
    """Windows each lane needs before its residual stays within limit.

    Interval j runs from just after window j's packet edge (j = 0 is the start) to just
    before window j + 1 opens, and its worst is the larger of the two ends. The count is the
    smallest k with every interval k to k + stay - 1 within limit, inf where the history
    holds no such k.
    """
    within = held(start, before, after) <= limit
    count = within.shape[0]
    runs = np.concatenate([np.zeros((1, within.shape[1]), dtype=int), np.cumsum(within, axis=0)])
    if count < stay:
        return np.full(within.shape[1], np.inf)
    full = runs[stay:] - runs[:-stay] == stay
    first = np.argmax(full, axis=0).astype(float)
    return np.where(full.any(axis=0), first, np.inf)


def follow_step(params, decisions, agree, lanes=LANES, seed=SEED, spacing=SPACING, step=STEP,
                count=STEP_WINDOWS):
    """Median and 99th percentile of the windows needed to follow an offset step.

    Half the lanes step by +step and half by -step just after their calibration.
    """
    rng = np.random.default_rng(seed)
    vh, vos = calibrated(params, lanes, rng)
    stepped = vos + np.where(np.arange(lanes) % 2 == 0, step, -step)
    before, after, _ = windows(params, vh, stepped, spacing, decisions, agree, count, rng)
    needed = windows_to_follow(offset(vh, params, stepped), before, after)
    return (float(np.percentile(needed, 50, method="higher")),
            float(np.percentile(needed, 99, method="higher")))


def spacing_search(params, decisions, agree, grid=SPACING_GRID, lanes=LANES, seed=SEED, limit=HELD_LIMIT):
    """Held p99.9 (V) at each grid spacing in turn, up to and with the first beyond limit."""
    results = []
    for spacing in grid:
        results.append((spacing, held_p999(params, spacing, decisions, agree, lanes, seed)))
        if results[-1][1] > limit:
            break
    return results


def max_spacing(results, limit=HELD_LIMIT):
    """Largest spacing of a search whose held p99.9 is within limit, every smaller one holding too; 0 if none."""
    largest = 0
    for spacing, p999 in results:
        if p999 > limit:
            break
        largest = spacing
    return largest


def bench_figures(params, decisions=REFRESH_DECISIONS, agree=REFRESH_AGREE, lanes=LANES, seed=SEED):
    """The model bench's refresh figures as (name, value) pairs, at the params' own noise."""
    search = spacing_search(params, decisions, agree, lanes=lanes, seed=seed)
    held_at = dict(search)
    if SPACING not in held_at:
        held_at[SPACING] = held_p999(params, SPACING, decisions, agree, lanes, seed)
    median, _ = follow_step(params, decisions, agree, lanes=lanes, seed=seed)
    light_load = held_p999(params, LIGHT_LOAD_SPACING, decisions, agree, lanes, seed)
    return [
        ("refresh_p999_mv", held_at[SPACING] * 1e3),
        ("light_load_p999_mv", light_load * 1e3),
        ("refresh_max_spacing", max_spacing(search)),
        ("refresh_step_windows", median),
    ]
