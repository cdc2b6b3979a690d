import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from dasla_meas import DataError  # noqa: E402

SPEC = importlib.util.spec_from_file_location("curves", ROOT / "doc" / "curves.py")
curves = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(curves)

HEADER = "row,where,value,unit,netlist\n"


def test_swing_sweep_is_sorted_by_amplitude(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "swing,tt vdd=1.8 vinpp=0.5 vos_pins=0,420,mV,schematic\n"
                      "swing,tt vdd=1.8 vinpp=0.001 vos_pins=0,120,mV,schematic\n"
                      "swing,ff_hot vdd=1.71 vinpp=0.01,370,mV,schematic\n")
    curves.swing(values, tmp_path / "swing.csv", tmp_path / "swing.png")
    assert (tmp_path / "swing.png").read_bytes()[:4] == b"\x89PNG"
    lines = (tmp_path / "swing.csv").read_text().split()
    assert lines[1:3] == ["tt,1.0,120.0,", "tt,500.0,420.0,"]
    assert lines[3] == "ff_hot,10.0,370.0,"


def test_temperature_needs_both_rows(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "gain,tt temp=-40.0 vdd=1.8 vicm=1.2,44.7,dB,schematic\n")
    with pytest.raises(DataError, match="bandwidth"):
        curves.temperature(values, tmp_path / "temp.csv", tmp_path / "temp.png")


def test_garbled_values_fail(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "swing,tt vdd=1.8,420,mV,schematic\n")
    with pytest.raises(DataError, match="vinpp"):
        curves.swing(values, tmp_path / "swing.csv", tmp_path / "swing.png")
    values.write_text(HEADER + "swing,tt vinpp=0.01,none,mV,schematic\n")
    with pytest.raises(DataError, match="unreadable"):
        curves.swing(values, tmp_path / "swing.csv", tmp_path / "swing.png")
    with pytest.raises(DataError, match="cannot read"):
        curves.swing(tmp_path / "missing.csv", tmp_path / "swing.csv", tmp_path / "swing.png")


def test_startup_waits_from_a_known_ramp(tmp_path):
    time = np.linspace(0, 7e-6, 7001)
    vdd = np.clip(time / 1e-6, 0, 1) * 1.71
    iref_pin = np.where(time > 1.7e-6, 1.1, 0.0)
    settle = np.clip(time - 1.7e-6, 0, None)
    relative = 1 - np.exp(-settle / 100e-9)
    vtail = 0.77 - 0.1 * np.exp(-settle / 200e-9)
    vbt = 0.89 - 0.1 * np.exp(-settle / 50e-9)
    columns = [column for trace in (vdd, iref_pin, relative, vtail, vbt) for column in (time, trace)]
    folder = tmp_path / "startup" / "tt_vdd_1.71"
    folder.mkdir(parents=True)
    np.savetxt(folder / "startup_1us.dat", np.column_stack(columns))
    waits = curves.startup_waits(folder)
    assert waits["reference_us"] == pytest.approx(1.7 - 0.9 + 0.1 * np.log(100), abs=0.01)
    assert waits["loops_us"] == pytest.approx(1.7 - 0.9 + 0.2 * np.log(100), abs=0.01)
    assert waits["ready_after_iref_us"] == pytest.approx(0.2 * np.log(100), abs=0.01)


def test_timing_without_the_link_run_fails(tmp_path):
    (tmp_path / "startup").mkdir()
    with pytest.raises(DataError, match="startup_1us.dat"):
        curves.timing(tmp_path, tmp_path, tmp_path / "timing.csv", tmp_path / "timing.png")


def test_los_transfer_reads_the_bisection_tests(tmp_path):
    folder = tmp_path / "los" / "tt"
    folder.mkdir(parents=True)
    (folder / "steps.csv").write_text("test,pins_mvpp,los\nrising,6.6,0\nrising,5.2,1\nfalling,4.9,0\nfalling,3.8,1\n"
                                      "assert_level,4.3,\ndeassert_level,5.9,\n")
    tests, assert_level, deassert_level = curves.read_steps(folder / "steps.csv")
    assert tests == [("rising", 6.6, 0), ("rising", 5.2, 1), ("falling", 4.9, 0), ("falling", 3.8, 1)]
    assert (assert_level, deassert_level) == (4.3, 5.9)
    curves.los_transfer(tmp_path, tmp_path / "los.csv", tmp_path / "los.png")
    assert (tmp_path / "los.png").stat().st_size > 0


def test_los_transfer_without_levels_fails(tmp_path):
    (tmp_path / "steps.csv").write_text("test,pins_mvpp,los\nrising,6.6,0\n")
    with pytest.raises(DataError, match="lacks a level"):
        curves.read_steps(tmp_path / "steps.csv")
