import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import bodies  # noqa: E402

NETLIST = """* two cells
.subckt dasla_driver vdd vss inp outp
X1 outp vdd sky130_fd_pr__res_generic_po w=2 l=30
X2 outp inp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends dasla_driver
.subckt dasla_bias vdd vss
X1 vdd vss sky130_fd_pr__res_generic_po w=1 l=20
.ends dasla_bias
"""


def test_body_of_a_known_resistor():
    # 2 x 30 um: 60 um2 at 0.106 fF and 64 um of edge at 0.016 fF
    assert bodies.body_capacitance(2, 30) == pytest.approx(7.384e-15, rel=1e-6)
    assert bodies.body_capacitance(30, 2) == pytest.approx(bodies.body_capacitance(2, 30))


def test_half_at_each_end_of_the_named_cell_only():
    text, added = bodies.add_bodies(NETLIST, ["dasla_driver"])
    lines = text.splitlines()
    assert "Cbody_X1_a outp vss 3.6920e-15" in lines
    assert "Cbody_X1_b vdd vss 3.6920e-15" in lines
    assert sum(line.startswith("Cbody") for line in lines) == 2
    assert added == {"dasla_driver": pytest.approx(7.384e-15)}


def test_missing_cell_fails():
    with pytest.raises(bodies.BodyError):
        bodies.add_bodies(NETLIST, ["dasla_input"])


def test_resistor_without_size_fails():
    garbled = NETLIST.replace("w=2 l=30", "w=2")
    with pytest.raises(bodies.BodyError):
        bodies.add_bodies(garbled, ["dasla_driver"])
