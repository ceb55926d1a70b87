"""Loads on the sequencer's outputs in the macro, against the loads that the flow times them at.

Runs as a command bench on zcd_macro. Each load is the extracted wiring of its net in the
macro, ground and coupling capacitors together, plus the gates that the net drives. The
gates are the input charge of the extracted analog part's pin over a full swing, less the
wiring that the analog part's own extraction puts on that pin. The macro's wiring includes
the sequencer's own short lead to each pin, which the flow also counts, so the load errs high.
"""

import os
import re
import subprocess
import sys

import numpy as np

from measure.rawfile import RawFileError, read_raw
from measure.waveform import MeasurementError, vector

STEERING = ("up", "dn", "upf", "dnf")
CONTROL = ("preset", "pump_en")
SLEEP = ("power_down", "hold_mid")
NETS = STEERING + CONTROL + SLEEP + ("short",)
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}

# INPUT CHARGE
# Each pin rises in turn, 100 ps edges 20 ns apart, with the clock stopped low and every
# other input held, so the charge is the pin's own.
EDGE_START_NS = 5.0
EDGE_SPACING_NS = 20.0


def farads(text):
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpna]?)", text.strip().lower())
    if not match:
        raise MeasurementError(f"unreadable capacitance '{text}'")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def subcircuit(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b", text, flags=re.M | re.S | re.I)
    if not match:
        raise MeasurementError(f"the netlist has no subcircuit {name}")
    return match.group(0)


def wiring(netlist_text, cell="zcd_macro", nets=NETS):
    """Capacitance (F) on each of the nets in the extracted cell, ground and coupling together."""
    body = subcircuit(netlist_text, cell)
    totals = {net: 0.0 for net in nets}
    seen = {net: 0 for net in nets}
    for line in body.splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("c") or len(fields) < 4:
            continue
        value = farads(fields[3])
        for node in set(fields[1:3]):
            if node in totals:
                totals[node] += value
                seen[node] += 1
    missing = [net for net in nets if not seen[net]]
    if missing:
        raise MeasurementError(f"no extracted capacitance on {', '.join(missing)} in {cell}")
    return totals


def budgets(timing_path):
    with open(timing_path) as handle:
        text = handle.read()
    found = {}
    for group in ("steering", "control", "sleep", "short"):
        lines = re.findall(rf"^\.param\s+sequencer_load_{group}\s*=\s*(\S+)\s*$", text, flags=re.M)
        if len(lines) != 1:
            raise MeasurementError(f"no single sequencer_load_{group} in {timing_path}")
        found[group] = farads(lines[0])
    return found


def charge_deck(header, netlist, vdd):
    sources = []
    for index, net in enumerate(NETS):
        start = (EDGE_START_NS + index * EDGE_SPACING_NS) * 1e-9
        sources.append(f"v{net} {net} 0 pwl(0 0 {start:.4g} 0 {start + 100e-12:.4g} {vdd})")
    stop = (EDGE_START_NS + len(NETS) * EDGE_SPACING_NS) * 1e-9
    saves = " ".join(f"i(v{net})" for net in NETS)
    return "\n".join([
        "Input charge of the analog part's sequencer-facing pins",
        f".include {header}",
        f".include {netlist}",
        f"vsupply vdd 0 {vdd}",
        "iiref iref 0 10u",
        "vvu vu 0 0.6",
        "vvl vl 0 0.2",
        "vclk clk 0 0",
        "vin in 0 0",
        *sources,
        "xanalog in in in clk iref vu vl short preset pump_en power_down hold_mid up dn upf dnf out vdd 0 zcd_analog",
        ".control",
        "set num_threads=1",
        f"save time {saves}",
        f"tran 2p {stop:.4g}",
        f"write charge.raw time {saves}",
        ".endc",
        ".end",
        "",
    ])


def input_charge(data, vdd):
    """Input capacitance (F) of each pin: the charge its source delivers over its edge window."""
    time = vector(data, "time")
    result = {}
    for index, net in enumerate(NETS):
        start = (EDGE_START_NS + index * EDGE_SPACING_NS - 1.0) * 1e-9
        stop = start + (EDGE_SPACING_NS - 2.0) * 1e-9
        keep = (time >= start) & (time <= stop)
        if keep.sum() < 10:
            raise MeasurementError(f"too few points in the edge window of {net}")
        current = -vector(data, f"i(v{net})")[keep]
        result[net] = float(np.trapezoid(current, time[keep])) / vdd
    return result


def gate_loads(charges, inner):
    """Gate capacitance (F) of each pin: its input charge less the analog part's own wiring on it."""
    gates = {net: charges[net] - inner[net] for net in NETS}
    for net in NETS:
        if gates[net] <= 0:
            raise MeasurementError(f"the charge on {net} is no more than its wiring in zcd_analog")
    return gates


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    root = os.getcwd()
    try:
        with open(netlist) as handle:
            wires = wiring(handle.read())
        limits = budgets(os.path.join(root, "spice", "zcd_sequencer_timing.spice"))
        path = os.path.join(folder, "charge.sp")
        with open(path, "w") as handle:
            handle.write(charge_deck(header, netlist, vdd))
        with open(os.path.join(folder, "charge.log"), "w") as log:
            result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise MeasurementError("ngspice failed on charge.sp, see charge.log")
        charges = input_charge(read_raw(os.path.join(folder, "charge.raw")), vdd)
        with open(netlist) as handle:
            inner = wiring(handle.read(), "zcd_analog")
        gates = gate_loads(charges, inner)
    except (MeasurementError, RawFileError, OSError) as error:
        print(f"route_load: {error}", file=sys.stderr)
        return 1

    loads = {net: wires[net] + gates[net] for net in NETS}
    for net in NETS:
        print(f"wire_{net}_ff = {wires[net] * 1e15:.3f}")
        print(f"gate_{net}_ff = {gates[net] * 1e15:.3f}")
        print(f"load_{net}_ff = {loads[net] * 1e15:.3f}")
    steering = max(loads[net] for net in STEERING)
    control = max(loads[net] for net in CONTROL)
    sleep = max(loads[net] for net in SLEEP)
    print(f"load_steering_ff = {steering * 1e15:.3f}")
    print(f"load_control_ff = {control * 1e15:.3f}")
    print(f"load_sleep_ff = {sleep * 1e15:.3f}")
    print(f"load_short_ff = {loads['short'] * 1e15:.3f}")
    print(f"steering_margin_ff = {(limits['steering'] - steering) * 1e15:.3f}")
    print(f"control_margin_ff = {(limits['control'] - control) * 1e15:.3f}")
    print(f"sleep_margin_ff = {(limits['sleep'] - sleep) * 1e15:.3f}")
    print(f"short_margin_ff = {(limits['short'] - loads['short']) * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
