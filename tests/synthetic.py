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


def calibrate_run(offset=0.7e-3, cycles=97, failed=False, wrong=(), reset_low=False):
    """A calibrate run: EN at 200 ns, DONE after the given cycles, the pattern, then the ramp."""
    time = np.arange(0.0, 7100e-9, 0.05e-9)
    pattern_points = [(0, 0), (4206e-9, 0)]
    level_time = 4206e-9
    for level in (2e-3, -2e-3, 5e-3, -5e-3, 10e-3, -10e-3, 20e-3, -20e-3,
                  50e-3, -50e-3, 100e-3, -100e-3, 2e-3, -2e-3):
        pattern_points += [(level_time + 1e-9, level), (level_time + 60e-9, level)]
        level_time += 60e-9
    pattern_points += [(5047e-9, -2.5e-3), (5086e-9, -2.5e-3), (7086e-9, 2.5e-3), (7100e-9, 2.5e-3)]
    pattern_x, pattern_y = zip(*pattern_points)
    pattern = np.interp(time, pattern_x, pattern_y)
    phase = np.zeros_like(time)
    phase[(time >= 4200e-9) & (time < 5046e-9)] = 1.0
    phase[(time >= 5086e-9) & (time < 7086e-9)] = 2.0
    t_en = 200.1e-9
    first_edge = 5e-9 + PERIOD * np.ceil((t_en - 5e-9) / PERIOD)
    t_done = first_edge + (cycles - 1) * PERIOD + 1.3e-9
    data = {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(clk)": clock(time),
        "v(pattern)": pattern,
        "v(inn)": np.zeros_like(time),
        "v(out)": comparator(time, pattern, offset, reset_low=reset_low, wrong=wrong),
        "v(en)": step(time, t_en),
        "v(done)": step(time, t_done),
        "v(fail)": step(time, t_done) if failed else np.zeros_like(time),
        "v(phase)": phase,
        "i(vdd)": np.full_like(time, -100e-6),
    }
    return data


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
