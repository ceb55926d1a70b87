import numpy as np
import pytest

from measure import route_load
from measure.waveform import MeasurementError

NETLIST = """* extracted
.subckt zcd_analog a b
.ends zcd_analog
.subckt zcd_macro inp out vdd vss
C1 up vss 4.0f
C2 up dn 1.5f
C3 dn vss 3e-15
C4 upf vss 2.25f
C5 dnf 0 0.5f
C6 short vss 20f
C7 short out 1f
C8 preset vss 3.5f
C9 pump_en vss 6f
C10 pump_en preset 0.5f
C11 power_down vss 30f
C12 hold_mid vss 12f
C13 hold_mid power_down 2f
Cfar other vss 9f
x1 up dn upf dnf preset pump_en power_down hold_mid short vdd vss zcd_sequencer
.ends zcd_macro
"""

TIMING = """.param sequencer_delay_tt = 1.2n
.param sequencer_load_steering = 15f
.param sequencer_load_short = 35f
.param sequencer_load_control = 30f
.param sequencer_load_sleep = 50f
"""


def test_wiring_sums_ground_and_coupling_on_each_net():
    wires = route_load.wiring(NETLIST)
    assert wires["up"] == pytest.approx(5.5e-15)
    assert wires["dn"] == pytest.approx(4.5e-15)
    assert wires["upf"] == pytest.approx(2.25e-15)
    assert wires["dnf"] == pytest.approx(0.5e-15)
    assert wires["short"] == pytest.approx(21e-15)
    assert wires["preset"] == pytest.approx(4e-15)
    assert wires["pump_en"] == pytest.approx(6.5e-15)
    assert wires["power_down"] == pytest.approx(32e-15)
    assert wires["hold_mid"] == pytest.approx(14e-15)


def test_a_net_with_no_capacitor_fails():
    with pytest.raises(MeasurementError, match="dnf"):
        route_load.wiring(NETLIST.replace("C5 dnf 0 0.5f\n", ""))


def test_a_missing_cell_fails():
    with pytest.raises(MeasurementError, match="zcd_macro"):
        route_load.wiring(NETLIST.replace("zcd_macro", "zcd_other"))


def test_unreadable_value_fails():
    with pytest.raises(MeasurementError):
        route_load.wiring(NETLIST.replace("4.0f", "4.0x"))


def test_budgets_read_once(tmp_path):
    path = tmp_path / "timing.spice"
    path.write_text(TIMING)
    assert route_load.budgets(path) == pytest.approx({"steering": 15e-15, "control": 30e-15, "sleep": 50e-15, "short": 35e-15})
    path.write_text(TIMING + ".param sequencer_load_short = 40f\n")
    with pytest.raises(MeasurementError, match="short"):
        route_load.budgets(path)


def synthetic_charge(capacitance, vdd=1.8):
    """Each source delivers C * vdd over a 100 ps edge, as ngspice signs it (negative)."""
    stop = (route_load.EDGE_START_NS + len(route_load.NETS) * route_load.EDGE_SPACING_NS) * 1e-9
    time = np.arange(0, stop, 2e-12)
    data = {"time": time}
    for index, net in enumerate(route_load.NETS):
        start = (route_load.EDGE_START_NS + index * route_load.EDGE_SPACING_NS) * 1e-9
        current = np.where((time >= start) & (time < start + 100e-12), capacitance[net] * vdd / 100e-12, 0.0)
        data[f"i(v{net})"] = -current
    return data


def test_input_charge_gives_each_pin_its_capacitance():
    capacitance = {"up": 1.6e-15, "dn": 2.0e-15, "upf": 1.0e-15, "dnf": 3.0e-15, "preset": 2.5e-15,
                   "pump_en": 1.2e-15, "power_down": 4.0e-15, "hold_mid": 0.8e-15, "short": 5.0e-15}
    result = route_load.input_charge(synthetic_charge(capacitance), 1.8)
    for net, value in capacitance.items():
        assert result[net] == pytest.approx(value, rel=0.03)


def test_gates_are_the_charge_less_the_inner_wiring():
    charges = {net: 3e-15 for net in route_load.NETS}
    inner = {net: 1e-15 for net in route_load.NETS}
    assert route_load.gate_loads(charges, inner) == pytest.approx({net: 2e-15 for net in route_load.NETS})
    inner["short"] = 3e-15
    with pytest.raises(MeasurementError, match="short"):
        route_load.gate_loads(charges, inner)
