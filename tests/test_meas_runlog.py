import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from dasla_meas import DataError, log_figures, pwl_crossing  # noqa: E402

LOG = """No. of Data Rows : 8393
done_at             =  1.550489e-06
pin_max             =  5.000020e-03 at=  1.853184e-06
code_bit            =  1.799948e+00
code_bit            =  -6.524301e-05
final_code = 32
meas_failed = 3 volts
"""


def test_log_figures_from_echo_and_meas_lines(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    figures = log_figures(tmp_path / "run.log", ["done_at", "pin_max", "code_bit", "final_code"])
    assert figures == {"done_at": 1.550489e-06, "pin_max": 5.00002e-03, "code_bit": -6.524301e-05, "final_code": 32}


@pytest.mark.parametrize("names, message", [
    (["final_code", "cal_done_at_us"], "no cal_done_at_us in the log"),
    (["meas_failed"], "no meas_failed in the log"),
])
def test_log_figures_missing_names_fail(tmp_path, names, message):
    (tmp_path / "run.log").write_text(LOG)
    with pytest.raises(DataError, match=message):
        log_figures(tmp_path / "run.log", names)


def test_log_figures_without_a_log(tmp_path):
    with pytest.raises(DataError, match="cannot read log"):
        log_figures(tmp_path / "run.log", ["done_at"])


@pytest.mark.parametrize("deck, level, expected", [
    (".param vdd=1.8\nvenable enable_source 0 pwl(0 0 160n 0 160.2n {vdd})\n", 0.9, 160.1e-9),
    (".param vdd=1.5\nVENABLE enable_source 0 PWL(0 0 160n 0 160.2n {vdd})\n", 0.9, 160.12e-9),
    ("venable a 0 pwl(0 1 10n 1 20n 0 30n 0 40n 2)\n", 1.5, 37.5e-9),
])
def test_pwl_crossing(tmp_path, deck, level, expected):
    (tmp_path / "run.sp").write_text("* deck\n" + deck)
    assert pwl_crossing(tmp_path / "run.sp", "venable", level) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("deck, message", [
    ("vreset a 0 pwl(0 0 1n 1.8)\n", "no PWL source venable"),
    ("venable a 0 pwl(0 0 1n {vdd})\n", "cannot read '{vdd}'"),
    ("venable a 0 pwl(0 0 1n)\n", "3 numbers"),
    ("venable a 0 pwl(0 0 1n 0.5)\n", "never rises through 0.9 V"),
])
def test_pwl_crossing_fails_on_a_deck_it_cannot_read(tmp_path, deck, message):
    (tmp_path / "run.sp").write_text("* deck\n" + deck)
    with pytest.raises(DataError, match=message):
        pwl_crossing(tmp_path / "run.sp", "venable", 0.9)
