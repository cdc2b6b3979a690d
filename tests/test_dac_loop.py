import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import dac_loop  # noqa: E402
from dasla_meas import DataError  # noqa: E402

UNIT = "sky130_fd_pr__nfet_01v8 L=4.2 W=1.7 nf=1\n+ ad=0.49 as=0.49 pd=3.98 ps=3.98"


def netlist(units=13):
    references = "".join(f"XMref_{k} rep_out vbt vss vss {UNIT}\n" for k in range(units))
    return (".subckt dasla_bias vdd vss iref vbn\nR1 vbn vss 1k\n.ends\n"
            ".subckt dasla_dac vdd vss vbn tap_hi tap_lo cal_short code5 code4 code3 code2 code1 code0 outp outn\n"
            f"{references}XMsink0_0 sink0 vbt vss vss {UNIT}\n.ends\n")


def test_every_reference_gate_moves_and_the_sinks_stay():
    cell = dac_loop.open_loop_cell(netlist())
    assert cell.startswith(".subckt dasla_dac_open vdd vss vbn ")
    assert len(re.findall(r"^XMref_\d+ rep_out vbt_loop ", cell, re.M)) == 13
    assert re.search(r"^XMsink0_0 sink0 vbt vss ", cell, re.M)
    # each dummy is a copy of a reference unit, its size included
    assert len(re.findall(r"^XMref_\d+_dummy dummy_drain vbt vss vss sky130_fd_pr__nfet_01v8 L=4.2 W=1.7 ", cell, re.M)) == 13
    assert "dasla_bias" not in cell
    assert cell.index("Lbreak vbt vbt_loop") < cell.index(".ends")


def test_a_missing_reference_unit_fails():
    with pytest.raises(DataError):
        dac_loop.open_loop_cell(netlist(units=12))


def test_a_netlist_without_the_dac_fails():
    with pytest.raises(DataError):
        dac_loop.open_loop_cell(netlist().replace("dasla_dac", "dasla_other"))
