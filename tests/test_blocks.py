"""Block and kit decks in tests/cases, run with plain ngspice after `make all`."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
BUILD = CASES.parents[1] / "build"
LOGS = BUILD / "tests"


def tail(text, lines=25):
    return "\n".join(text.splitlines()[-lines:])


class Figures(dict):
    """Figures printed by a deck. A missing one fails the test with the deck, the name and the log."""

    def __init__(self, deck, log_path, log):
        super().__init__()
        self.source = f"{deck}, log in {log_path}"
        self.log = log

    def __missing__(self, name):
        pytest.fail(f"{self.source}: no figure {name} in its output, which ends:\n{tail(self.log)}", pytrace=False)


def run_deck(name):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    for needed in ("hdr/tt.sp", "netlist/dasla_bias.spice", "netlist/dasla_latch.spice"):
        if not (BUILD / needed).exists():
            pytest.fail(f"build/{needed} is missing; run `make all` first")
    result = subprocess.run(["ngspice", "-b", name], cwd=CASES, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    LOGS.mkdir(parents=True, exist_ok=True)
    log_path = LOGS / f"{Path(name).stem}.log"
    log_path.write_text(log)

    errors = [line.strip() for line in log.splitlines() if "Error" in line]
    if result.returncode != 0 or errors:
        cause = f"ngspice exit {result.returncode}" if result.returncode else f"ngspice printed {errors[0]!r}"
        pytest.fail(f"{name}, log in {log_path}: {cause}, and the log ends:\n{tail(log)}", pytrace=False)
    figures = Figures(name, log_path, log)
    for match in re.finditer(r"^(\w+)\s*=?\s*([-+0-9.eE]+)\s*$", log, re.M):
        figures[match.group(1)] = float(match.group(2))
    return figures


def test_bias_tail_copy():
    figures = run_deck("bias_check.sp")
    assert 0.6 < figures["vbn_v"] < 1.1, figures.source
    assert 0.3 < figures["reference_drain_v"] < 0.55, figures.source
    assert 24 < figures["unit_ua"] < 31, figures.source
    assert abs(figures["tail_error_pct"]) < 2, figures.source


def test_latch_decisions_and_hold():
    figures = run_deck("latch_check.sp")
    assert figures["pass"] == 1, figures.source
    assert figures["comp_held"] == 1, figures.source
    assert figures["resolve_ns"] < 20, figures.source


def test_resistor_thermal_noise():
    figures = run_deck("resistor_noise.sp")
    for model in ("generic_po", "high_po_5p73", "high_po"):
        assert figures[f"{model}_ohm"] > 100, f"{model}: {figures.source}"
        assert abs(figures[f"{model}_ratio"] - 1) < 0.05, f"{model}: {figures.source}"
