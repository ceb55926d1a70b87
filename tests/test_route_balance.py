import pytest

from measure import route_balance, route_load
from measure.waveform import MeasurementError

NETLIST = """.subckt zcd_analog a b
C1 outp vss 10f
C2 outn vss 9.5f
C3 outp outn 1f
C4 inp_int 0 5f
C5 inn_int 0 5.25f
.ends zcd_analog
"""


def test_each_pair_against_its_mirror():
    nets = ("outp", "outn", "inp_int", "inn_int")
    totals = route_load.wiring(NETLIST, "zcd_analog", nets)
    assert totals["outp"] == pytest.approx(11e-15)
    difference = route_balance.imbalance(totals)
    assert difference["outp_outn"] == pytest.approx(0.5e-15)
    assert difference["inp_int_inn_int"] == pytest.approx(-0.25e-15)


def test_a_pair_net_missing_fails():
    with pytest.raises(MeasurementError, match="inn_int"):
        route_load.wiring(NETLIST.replace("C5 inn_int 0 5.25f\n", ""), "zcd_analog", ("outp", "inn_int"))
