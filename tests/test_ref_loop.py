import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "python"))

from dasla_meas import DataError  # noqa: E402
from ref_loop import open_loop_cell  # noqa: E402

MIRROR = "".join(f"XMP{name} d{name} vpg s{name} vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=32\n" for name in "ABSTX")
NETLIST = f""".subckt dasla_bias vdd vss iref vbn
XMPA x vpg y vdd sky130_fd_pr__pfet_01v8 L=1 W=8
.ends
.subckt dasla_ref vdd vss vsw tap_hi tap_lo vpg
{MIRROR}XMSL sk vpg sx vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1
XMLO vpg ad vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=3
XMSP vpg sn vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42
.ends
"""


def test_open_loop_moves_only_the_mirror_gates():
    cell = open_loop_cell(NETLIST).splitlines()
    assert cell[0] == ".subckt dasla_ref_open vdd vss vsw tap_hi tap_lo vpg loopin"
    for index, name in enumerate("ABSTX", 1):
        assert cell[index] == f"XMP{name} d{name} loopin s{name} vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=32"
    assert cell[6] == "XMSL sk loopin sx vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1"
    assert cell[7].startswith("XMLO vpg ad vdd vdd")
    assert cell[8].startswith("XMSP vpg sn vss vss")
    dummies = [line for line in cell if line.endswith("_dummy dummy_drain vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=32")]
    assert [line.split()[0] for line in dummies] == [f"XMP{name}_dummy" for name in "ABSTXL"]
    assert "XMSL_dummy dummy_drain vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1" in cell
    assert "vdummy dummy_drain vss 0.8" in cell
    assert cell[-1] == ".ends"


def test_open_loop_fails_without_the_cell_or_a_mirror_copy():
    with pytest.raises(DataError):
        open_loop_cell(NETLIST.replace("dasla_ref", "dasla_other"))
    with pytest.raises(DataError):
        open_loop_cell(NETLIST.replace("XMPT dT vpg", "XMPT dT vsw"))
    with pytest.raises(DataError):
        open_loop_cell(NETLIST.replace("XMSL sk vpg", "XMSL sk vss"))
    with pytest.raises(DataError):
        open_loop_cell(NETLIST.replace("XMLO vpg ad", "XMPS extra vpg ss vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=32\nXMLO vpg ad"))
