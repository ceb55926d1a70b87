"""Balance of the analog part's paired routes: the extracted wiring of each net against its mirror.

Runs as a command bench on zcd_analog and reads the capacitors of its extracted netlist.
"""

import os
import sys

from measure.route_load import wiring
from measure.waveform import MeasurementError

PAIRS = (("outp", "outn"), ("inp_int", "inn_int"))


def imbalance(totals):
    return {f"{first}_{second}": totals[first] - totals[second] for first, second in PAIRS}


def main():
    nets = tuple(net for pair in PAIRS for net in pair)
    try:
        with open(os.environ["SIGNOFF_NETLIST"]) as handle:
            totals = wiring(handle.read(), "zcd_analog", nets)
    except (MeasurementError, OSError) as error:
        print(f"route_balance: {error}", file=sys.stderr)
        return 1
    for net in nets:
        print(f"wire_{net}_ff = {totals[net] * 1e15:.3f}")
    differences = imbalance(totals)
    for name, value in differences.items():
        print(f"imbalance_{name}_ff = {value * 1e15:.3f}")
    print(f"imbalance_ff = {max(abs(value) for value in differences.values()) * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
