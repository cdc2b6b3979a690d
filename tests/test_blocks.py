"""Block and kit decks in tests/cases, run with plain ngspice after `make all`."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
BUILD = CASES.parents[1] / "build"


def run_deck(name):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    for needed in ("hdr/tt.sp", "netlist/dasla_bias.spice", "netlist/dasla_latch.spice"):
        if not (BUILD / needed).exists():
            pytest.fail(f"build/{needed} is missing; run `make all` first")
    result = subprocess.run(["ngspice", "-b", name], cwd=CASES, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    assert "Error" not in log, log[-2000:]
    figures = {}
    for match in re.finditer(r"^(\w+)\s*=?\s*([-+0-9.eE]+)\s*$", log, re.M):
        figures[match.group(1)] = float(match.group(2))
    return figures


def test_bias_tail_copy():
    figures = run_deck("bias_check.sp")
    assert 0.6 < figures["vbn_v"] < 1.1
    assert 0.3 < figures["reference_drain_v"] < 0.55
    assert 24 < figures["unit_ua"] < 31
    assert abs(figures["tail_error_pct"]) < 2


def test_latch_decisions_and_hold():
    figures = run_deck("latch_check.sp")
    assert figures["pass"] == 1
    assert figures["comp_held"] == 1
    assert figures["resolve_ns"] < 20


def test_resistor_thermal_noise():
    figures = run_deck("resistor_noise.sp")
    for model in ("generic_po", "high_po_5p73", "high_po"):
        assert figures[f"{model}_ohm"] > 100, model
        assert abs(figures[f"{model}_ratio"] - 1) < 0.05, model
