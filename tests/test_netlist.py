import pytest

from meas.errors import MeasError
from meas.netlist import transistors

NETLIST = """* a deck
.subckt inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15
.ends
.subckt pair a b vdd
xone a mid vdd 0 inverter
xtwo mid b vdd 0 inverter
r1 mid 0 1k
.ends
xtop input output supply pair
"""


def test_transistors_are_named_as_ngspice_names_nodes():
    found = {device.name: device for device in transistors(NETLIST)}
    assert sorted(found) == ["xtop.xone.xn", "xtop.xone.xp", "xtop.xtwo.xn", "xtop.xtwo.xp"]
    first = found["xtop.xone.xp"]
    assert (first.drain, first.gate, first.source, first.body) == ("xtop.mid", "input", "supply", "supply")
    second = found["xtop.xtwo.xn"]
    assert (second.drain, second.gate, second.source, second.body) == ("output", "xtop.mid", "0", "0")
    assert second.kind == "sky130_fd_pr__nfet_01v8"


def test_a_subcircuit_without_its_end_fails():
    with pytest.raises(MeasError, match="starts inside inverter"):
        transistors(NETLIST.replace(".ends\n.subckt pair", ".subckt pair"))
    with pytest.raises(MeasError, match="no .ends"):
        transistors(NETLIST.replace("r1 mid 0 1k\n.ends", "r1 mid 0 1k"))


def test_a_wrong_port_count_fails():
    with pytest.raises(MeasError, match="ports"):
        transistors(NETLIST.replace("xone a mid vdd 0 inverter", "xone a mid vdd inverter"))


def test_a_netlist_without_transistors_fails():
    with pytest.raises(MeasError, match="no kit transistor"):
        transistors("r1 a 0 1k\n")
