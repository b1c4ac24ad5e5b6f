# ---------------------------------------------------------------------------
# test_loads.py    gate loads followed through a netlist
# ---------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import loads  # noqa: E402

CASE = (ROOT / "tests/cases/loads_netlist.spice").read_text()


def test_gates_follow_the_net_through_instances():
    found = loads.gates(loads.parse(CASE), "top", "clock")
    assert found[("n", "sky130_fd_pr__nfet_01v8", 1.0, 0.15, 1)] == 5
    assert found[("p", "sky130_fd_pr__pfet_01v8", 2.0, 0.15, 2)] == 2
    assert sum(found.values()) == 7


def test_load_lines_widen_by_the_copies():
    found = loads.gates(loads.parse(CASE), "top", "in")
    lines = loads.load_lines(found, "net", 7, "g")
    assert lines == ["xg0 vss net vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=21",
                     "xg1 vdd net vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 m=7"]


def test_unknown_cell_and_bad_port_count_fail():
    with pytest.raises(loads.NetlistError):
        loads.gates(loads.parse(CASE.replace("n1 vdd vss leaf", "n1 vdd vss nocell")), "top", "clock")
    with pytest.raises(loads.NetlistError):
        loads.gates(loads.parse(CASE.replace("xb n1 clock out vdd vss leaf", "xb n1 clock vdd vss leaf")), "top", "clock")
    with pytest.raises(loads.NetlistError):
        loads.parse(CASE.replace(".ends top", ""))
