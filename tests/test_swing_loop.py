import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "python"))

from dasla_meas import DataError  # noqa: E402
from swing_loop import open_loop_cell  # noqa: E402

NETLIST = """.subckt dasla_bias vdd vss iref vbn
XMIR x rp y vss sky130_fd_pr__nfet_01v8 L=1 W=8
.ends
.subckt dasla_swing vdd vss vbn vsw vtail vcas rp
XMIS ds vref ta vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2
XMIR dr rp ta vss sky130_fd_pr__nfet_01v8 L=1 W=8
+ nf=2 ad=1
XMRT tr vtail vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=48 nf=24
.ends
"""


def test_open_loop_moves_only_the_replica_gate():
    cell = open_loop_cell(NETLIST).splitlines()
    assert cell[0] == ".subckt dasla_swing_open vdd vss vbn vsw vtail vcas rp loopin"
    assert cell[2].startswith("XMIR dr loopin ta vss") and cell[2].endswith("nf=2 ad=1")
    assert cell[1].startswith("XMIS ds vref ta vss")
    assert cell[-1] == ".ends"
    assert len(cell) == 5


def test_open_loop_fails_without_the_cell_or_the_gate():
    with pytest.raises(DataError):
        open_loop_cell(NETLIST.replace("dasla_swing", "dasla_other"))
    with pytest.raises(DataError):
        open_loop_cell(NETLIST.replace("XMIR dr rp", "XMIR dr vref"))
    with pytest.raises(DataError):
        open_loop_cell(NETLIST.replace("XMRT", "XMIR"))
    with pytest.raises(DataError):
        open_loop_cell(NETLIST.rsplit(".ends", 1)[0])
    with pytest.raises(DataError):
        open_loop_cell(NETLIST.replace("vtail vcas rp\n", "vtail vcas\n"))
