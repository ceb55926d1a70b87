"""Waveforms of an ideal clocked comparator, for tests of known answer."""

import numpy as np

PERIOD = 20e-9
VDD = 1.8


def clock(time, delay=5e-9):
    phase = np.mod(time - delay, PERIOD)
    return np.where((time >= delay) & (phase < PERIOD / 2), VDD, 0.0)


def comparator(time, vin, offset, output_delay=1.5e-9, reset_low=False, wrong=()):
    """OUT of a comparator that trips at vin = -offset, evaluating on each falling clock edge.

    reset_low makes OUT fall during every high clock phase, as a latch that does not hold would.
    wrong lists evaluation indices whose decision is inverted.
    """
    falls = np.arange(5e-9 + PERIOD / 2, time[-1], PERIOD)
    decisions = np.interp(falls, time, vin) + offset > 0
    for index in wrong:
        decisions[index] = ~decisions[index]
    out = np.zeros_like(time)
    for index, t_fall in enumerate(falls):
        valid = (time >= t_fall + output_delay) & (time < t_fall + PERIOD + output_delay)
        out[valid] = VDD if decisions[index] else 0.0
    if reset_low:
        out[clock(time) > VDD / 2] = 0.0
    return out


def step(time, t_step, low=0.0, high=VDD):
    return np.where(time >= t_step, high, low)


def held_draw(time, rms, seed, normalise_at=None):
    """A seeded draw that changes 1.5 ns before each rising clock edge, as the benches' noise does.

    With normalise_at, the draw is scaled to exactly rms over the values held at those times.
    """
    changes = np.arange(3.5e-9, time[-1] + PERIOD, PERIOD)
    draws = np.random.default_rng(seed).standard_normal(changes.size)
    scale = rms
    if normalise_at is not None:
        held = draws[np.searchsorted(changes, normalise_at, side="right") - 1]
        scale = rms / np.sqrt(np.mean(held ** 2))
    index = np.searchsorted(changes, time, side="right") - 1
    return np.where(index >= 0, scale * draws[np.maximum(index, 0)], 0.0)


def kick(time, height, before=4e-9, after=1e-9):
    """A bump of the given height around every falling clock edge, as the latch's kickback."""
    falls = np.arange(5e-9 + PERIOD / 2, time[-1] + PERIOD, PERIOD)
    index = np.searchsorted(falls, time - after, side="right")
    near = (index < falls.size) & (falls[np.minimum(index, falls.size - 1)] - time <= before)
    return np.where(near, height, 0.0)


def done_time(cycles, t_en=200.1e-9):
    """DONE (or FAIL) 1.3 ns after the rising clock edge that ends the given cycles after EN."""
    first_edge = 5e-9 + PERIOD * np.ceil((t_en - 5e-9) / PERIOD)
    return first_edge + (cycles - 1) * PERIOD + 1.3e-9


def pattern_start(t_done):
    """The third rising clock edge after DONE (or FAIL), where the calibrate and trim benches'
    pattern starts."""
    return 5e-9 + PERIOD * (np.floor((t_done - 5e-9) / PERIOD) + 3)


def calibrate_run(offset=0.7e-3, cycles=97, failed=False, wrong=(), reset_low=False,
                  noise=0.3e-3, noise_rms=0.33e-3, kickback=0.0, seed=7, ramp_noise=False, reach=1.0):
    """A calibrate run: EN at 200 ns, DONE after the given cycles, the pattern from the third
    rising edge after DONE, then the ramp, and the run's end 1526 ns after the pattern starts.

    The preamplifier's inputs differ by a seeded draw of exactly noise rms at the evaluations
    of the calibration, and both carry the INN pin's kickback.
    """
    t_en = 200.1e-9
    t_done = done_time(cycles, t_en)
    start = pattern_start(t_done)
    time = np.arange(0.0, start + 1526e-9, 0.05e-9)
    pattern_points = [(0, 0), (start + 1e-9, 0)]
    level_time = start
    for level in (2e-3, -2e-3, 5e-3, -5e-3, 10e-3, -10e-3, 20e-3, -20e-3,
                  50e-3, -50e-3, 100e-3, -100e-3, 2e-3, -2e-3):
        pattern_points += [(level_time + 2e-9, level), (level_time + 61e-9, level)]
        level_time += 60e-9
    pattern_points += [(start + 842e-9, -1.6e-3), (start + 881e-9, -1.6e-3), (start + 1521e-9, 1.6e-3),
                       (time[-1], 1.6e-3)]
    pattern_x, pattern_y = zip(*pattern_points)
    pattern = np.interp(time, pattern_x, pattern_y)
    phase = np.zeros_like(time)
    phase[(time >= start - 5e-9) & (time < start + 841e-9)] = 1.0
    phase[(time >= start + 881e-9) & (time < start + 1521e-9)] = 2.0
    first_edge = done_time(1, t_en) - 1.3e-9

    # NOISE AND KICKBACK
    calibration_evaluations = np.arange(first_edge + PERIOD / 2, t_done, PERIOD)
    draw = held_draw(time, noise, seed, calibration_evaluations) * ((time < start + 841e-9) | ramp_noise)
    inn = kick(time, kickback)

    # SUPPLY CURRENT
    # The detection window draws less than the other phases.
    current = np.where(phase == 1.0, -100e-6, -160e-6)

    data = {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(clk)": clock(time),
        "v(pattern)": pattern,
        "v(inn_src)": np.zeros_like(time),
        "v(inn)": inn,
        "v(out)": comparator(time, pattern, offset, reset_low=reset_low, wrong=wrong),
        "v(en)": step(time, t_en),
        "v(done)": step(time, t_done),
        "v(fail)": step(time, t_done) if failed else np.zeros_like(time),
        "v(phase)": phase,
        "i(vdd)": current,
        "v(xdut.xanalog.inp_int)": pattern + reach * draw + inn,
        "v(xdut.xanalog.inn_int)": inn.copy(),
        "v(noise_rms)": np.full_like(time, noise_rms),
        "v(random)": draw,
    }
    return data


def open_run(offset, center=None):
    """An offset_open run as written after its coarse search: the fine ramp of 0.1 mV a cycle
    over center +-1.2 mV (phase 2), the trim at vmid. center defaults to the trip point, -offset,
    less 0.7 mV, as a coarse search of 2 mV steps may leave it."""
    if center is None:
        center = -offset - 0.7e-3
    time = np.arange(0.0, 780e-9, 0.05e-9)
    pattern = np.interp(time, [0, 206e-9, 686e-9, 780e-9],
                        [center - 1.2e-3, center - 1.2e-3, center + 1.2e-3, center + 1.2e-3])
    phase = np.where((time >= 206e-9) & (time < 686e-9), 2.0, 0.0)
    return {"time": time, "v(vdd)": np.full_like(time, VDD), "v(clk)": clock(time),
            "v(pattern)": pattern, "v(inn_src)": np.zeros_like(time), "v(inn)": np.zeros_like(time),
            "v(out)": comparator(time, pattern, offset), "v(phase)": phase}


def trim_range_run(trip, cycles=120, failed=False):
    """A trim_range run: calibration against VCAL, then from the third rising edge after DONE
    the noise off and a ramp of 0.1 mV a cycle over trip +-1.5 mV. A run that ends in FAIL
    stops 1 ns after it.

    The comparator trips at trip, as a calibration against a VCAL of trip leaves it.
    """
    t_en = 200.1e-9
    t_done = done_time(cycles, t_en)
    start = pattern_start(t_done)
    end = t_done + 1e-9 if failed else start + 646e-9
    time = np.arange(0.0, end, 0.05e-9)
    pattern = np.interp(time, [0, start + 41e-9, start + 641e-9, time[-1]],
                        [trip - 1.5e-3, trip - 1.5e-3, trip + 1.5e-3, trip + 1.5e-3])
    phase = np.where((time >= start + 41e-9) & (time < start + 641e-9), 2.0, 0.0)
    return {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(clk)": clock(time),
        "v(pattern)": pattern,
        "v(inn_src)": np.zeros_like(time),
        "v(inn)": np.zeros_like(time),
        "v(out)": comparator(time, pattern, -trip),
        "v(en)": step(time, t_en),
        "v(done)": step(time, t_done),
        "v(fail)": step(time, t_done) if failed else np.zeros_like(time),
        "v(phase)": phase,
        "v(xdut.xanalog.vh)": np.full_like(time, 0.4),
    }


def write_raw(path, data, binary=True, title="synthetic"):
    """Write data in ngspice's raw format (the subset that ngspice's write command produces)."""
    names = list(data)
    points = len(data[names[0]])
    lines = [f"Title: {title}", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else ("current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    table = np.column_stack([np.asarray(data[name], dtype="<f8") for name in names])
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(lines) + "\nBinary:\n").encode())
            handle.write(table.tobytes())
        else:
            handle.write(("\n".join(lines) + "\nValues:\n").encode())
            for point in range(points):
                values = "\n".join(f"\t{value:.15e}" for value in table[point])
                handle.write(f" {point}{values}\n".encode())


def refresh_schedule():
    """The refresh bench's schedule sources, from the script that types them out."""
    import importlib.util
    import os
    path = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "refresh_schedule.py")
    spec = importlib.util.spec_from_file_location("refresh_schedule", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def refresh_run(packets=(9, 20), errors=(0.4e-3, -0.3e-3), residual=0.1e-3, dead=False,
                busy_stuck=False, failed=False, delay=1.2e-9):
    """A refresh run of an ideal channel on the bench's schedule.

    After each VCAL step the first packets[i] windows apply a fine packet towards VCAL and the
    rest none; the trip point moves in equal steps from where it was to VCAL + errors[i]. A
    dead refresh applies no packet and leaves the trip point at the calibration's residual.
    """
    schedule = refresh_schedule()
    sources, stop_ns = schedule.schedule()
    time = np.arange(0.0, stop_ns * 1e-9, 0.05e-9)
    levels = {}
    for source in sources:
        points_t, points_v = zip(*source.points)
        levels[source.node] = np.interp(time, np.array(points_t) * 1e-9, points_v)
    pattern = levels["pattern"] * 1e-3
    vcal = levels["vcal_offset"] * 1e-3
    edges = schedule.FIRST_EDGE_NS * 1e-9 + PERIOD * np.arange(int(stop_ns / 20.0) + 1)
    edges = edges[edges < time[-1]]

    # SEQUENCER
    # Windows open where REFRESH is sampled high after DONE and always run to the end.
    busy = np.zeros_like(time)
    upf = np.zeros_like(time)
    dnf = np.zeros_like(time)
    refresh_at = np.interp(edges, time, levels["refresh_level"]) > 0.5
    step_starts = [edge_index for edge_index in schedule.STEP_EDGE]
    trip = np.full_like(time, residual)
    window_count = [0, 0]
    start_trip = residual
    index = 0
    while index < edges.size:
        if not refresh_at[index]:
            index += 1
            continue
        stage = 0 if index < step_starts[1] else 1
        target = (schedule.STEP_MV[stage] * 1e-3) + errors[stage]
        open_at, packet_at, close_at = edges[index], edges[index + 5], edges[index + 6]
        busy[(time >= open_at + delay) & (time < close_at + delay)] = 1.0
        window_count[stage] += 1
        if window_count[stage] == 1:
            start_trip = float(np.interp(open_at, time, trip))
        if not dead and window_count[stage] <= packets[stage]:
            line = upf if target < start_trip else dnf
            line[(time >= packet_at + delay) & (time < close_at + delay)] = 1.0
            moved = start_trip + (target - start_trip) * window_count[stage] / packets[stage]
            trip[time >= packet_at + 3e-9] = moved
        index += 6
    if busy_stuck:
        busy[time > edges[schedule.STEP_EDGE[0]]] = 1.0

    # COMPARATOR
    # While the window shorts the inputs, the comparator sees VCAL against INN.
    falls = edges + PERIOD / 2
    inputs = np.interp(falls, time, vcal + pattern)
    shorted = np.interp(falls, time, busy) > 0.5
    inputs[shorted] = np.interp(falls[shorted], time, vcal)
    decisions = inputs > np.interp(falls, time, trip)
    out = np.zeros_like(time)
    for fall, decision in zip(falls, decisions):
        out[(time >= fall + 1.5e-9) & (time < fall + PERIOD + 1.5e-9)] = VDD if decision else 0.0

    t_done = done_time(23)
    return {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(clk)": clock(time),
        "v(pattern)": pattern,
        "v(vcal_offset)": vcal,
        "v(judge)": levels["judge"],
        "v(phase)": levels["phase"],
        "v(refresh)": levels["refresh_level"] * VDD,
        "v(out)": out,
        "v(en)": step(time, 200.1e-9),
        "v(done)": step(time, t_done),
        "v(fail)": step(time, t_done) if failed else np.zeros_like(time),
        "v(busy)": busy * VDD,
        "v(xdut.upf)": upf * VDD,
        "v(xdut.dnf)": dnf * VDD,
        "v(xdut.xanalog.vh)": np.full_like(time, 0.4),
        "v(noise_rms)": np.full_like(time, 0.33e-3),
    }


def wake_schedule():
    """The wake bench's schedule sources, from the script that types them out."""
    import importlib.util
    import os
    path = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "wake_schedule.py")
    spec = importlib.util.spec_from_file_location("wake_schedule", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def wake_run(busy_edges=(4, 4, 4, 4), trips=(0.2e-3, 0.3e-3, 0.1e-3), wrong_wakes=(), sleep_current=1e-6,
             delay=1.2e-9, cycles=47, window_packet=True):
    """A wake run of an ideal channel on the bench's schedule.

    BUSY rises 1.2 ns after the edge that samples SLEEP high and falls busy_edges[k] edges
    after W0 of wake k. The comparator trips at trips[0] until the first wake, at trips[1]
    after it and at trips[2] after the second. wrong_wakes lists wakes whose evaluation
    latched just before BUSY falls is inverted. The clock stops as the schedule says. After
    the last wake a refresh window opens at the edge after BUSY falls, holds BUSY for six
    edges and applies a down packet at its fifth edge, or none without window_packet.
    """
    schedule = wake_schedule()
    sources, wakes, (last_edge, restart), stop_ns = schedule.schedule()
    time = np.arange(0.0, stop_ns * 1e-9, 0.05e-9)
    levels = {}
    for source in sources:
        points_t, points_v = zip(*source.points)
        levels[source.node] = np.interp(time, np.array(points_t) * 1e-9, points_v)
    running = (time < schedule.edge_ns(last_edge + 1) * 1e-9 - 5e-9) | (time > schedule.edge_ns(restart) * 1e-9 - 5e-9)
    clk = clock(time) * running
    pattern = levels["pattern"] * 1e-3
    edges = schedule.FIRST_EDGE_NS * 1e-9 + PERIOD * np.arange(int(stop_ns / 20.0) + 1)
    edges = edges[edges < time[-1]]
    edges = edges[np.interp(edges + 1e-9, time, running.astype(float)) > 0.5]

    # SEQUENCER
    sleep_at = np.interp(edges, time, levels["sleep_level"]) > 0.5
    busy = np.zeros_like(time)
    asleep = np.zeros_like(time)
    wake_edges = [schedule.FIRST_EDGE_NS * 1e-9 + PERIOD * edge for edge in wakes]
    previous = -np.inf
    for index, w0 in enumerate(wake_edges):
        s0 = edges[(edges > previous) & sleep_at][0]
        previous = w0
        ready = w0 + busy_edges[index] * PERIOD
        busy[(time >= s0 + delay) & (time < ready + delay)] = 1.0
        asleep[(time >= s0 + delay) & (time < w0 + delay)] = 1.0
    opens = wake_edges[-1] + (busy_edges[-1] + 1) * PERIOD
    busy[(time >= opens + delay) & (time < opens + 6 * PERIOD + delay)] = 1.0
    dnf = np.zeros_like(time)
    if window_packet:
        dnf[(time >= opens + 5 * PERIOD + delay) & (time < opens + 6 * PERIOD + delay)] = 1.0

    # COMPARATOR
    # Asleep, the latch rests and OUT holds.
    trip_at = np.full_like(time, trips[0])
    trip_at[time >= wake_edges[0]] = trips[1]
    trip_at[time >= wake_edges[1]] = trips[2]
    falls = edges + PERIOD / 2
    awake = np.interp(falls, time, asleep) < 0.5
    falls = falls[awake]
    decisions = np.interp(falls, time, pattern) > np.interp(falls, time, trip_at)
    for index in wrong_wakes:
        ready = wake_edges[index] + busy_edges[index] * PERIOD
        last = np.nonzero(falls < ready)[0][-1]
        decisions[last] = ~decisions[last]
    out = np.zeros_like(time)
    for fall, decision in zip(falls, decisions):
        out[time >= fall + 1.5e-9] = VDD if decision else 0.0

    t_done = done_time(cycles)
    current = np.where(asleep > 0.5, -sleep_current, -100e-6)
    return {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(clk)": clk,
        "v(pattern)": pattern,
        "v(judge)": levels["judge"],
        "v(phase)": levels["phase"],
        "v(sleep)": levels["sleep_level"] * VDD,
        "v(out)": out,
        "v(en)": step(time, 200.1e-9),
        "v(done)": step(time, t_done),
        "v(fail)": np.zeros_like(time),
        "v(busy)": busy * VDD,
        "v(refresh)": levels["refresh_level"] * VDD,
        "v(xdut.upf)": np.zeros_like(time),
        "v(xdut.dnf)": dnf * VDD,
        "i(vdd)": current,
        "v(iref)": np.full_like(time, 0.5),
        "v(noise_rms)": np.full_like(time, 0.33e-3),
        "v(xdut.xanalog.vh)": np.full_like(time, 0.4),
        "v(xdut.xanalog.inp_int)": pattern,
        "v(xdut.xanalog.inn_int)": np.zeros_like(time),
    }

