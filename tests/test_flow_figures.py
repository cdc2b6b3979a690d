import subprocess
import sys
from pathlib import Path

import pytest

FLOW = Path(__file__).resolve().parents[1] / "flow"
sys.path.insert(0, str(FLOW))

from figures import REPORTS, ReportError, corner_slacks, routing_violations  # noqa: E402

VIOLATION = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
"""


def slack_report(*rows):
    return "corner setup_ns hold_ns\n" + "".join(f"{corner} {setup} {hold}\n" for corner, setup, hold in rows)


def run_folder(tmp_path, drc, slack):
    reports = tmp_path / REPORTS
    reports.mkdir(parents=True)
    if drc is not None:
        (reports / "5_route_drc.rpt").write_text(drc)
    if slack is not None:
        (reports / "6_corner_slack.rpt").write_text(slack)
    return subprocess.run([sys.executable, str(FLOW / "figures.py"), str(tmp_path)], capture_output=True, text=True)


# ROUTING REPORT
def test_clean_routing_report_is_zero():
    assert routing_violations("") == 0


def test_violations_counted():
    assert routing_violations(VIOLATION * 3) == 3


def test_garbled_routing_report_fails():
    with pytest.raises(ReportError):
        routing_violations("Short at met1\n")


# SLACK REPORT
def test_slacks_read():
    assert corner_slacks(slack_report(("slow", 27.0349, 0.6476), ("fast", 28.7888, 0.1636))) == {
        "slow": (27.0349, 0.6476),
        "fast": (28.7888, 0.1636),
    }


@pytest.mark.parametrize("text", [
    "",
    "slow 1.0 2.0\nfast 1.0 2.0\n",
    slack_report(("slow", 1.0, 2.0)),
    slack_report(("slow", 1.0, 2.0), ("slow", 1.0, 2.0)),
    slack_report(("slow", 1.0, 2.0), ("fast", "nan?", 2.0)),
    slack_report(("slow", 1.0, 2.0), ("fast", 1.0, 2.0), ("typical", 1.0, 2.0)),
    slack_report(("slow", 1.0, 2.0)) + "fast 1.0\n",
])
def test_garbled_slack_report_fails(text):
    with pytest.raises(ReportError):
        corner_slacks(text)


# WHOLE SCRIPT
@pytest.mark.parametrize("rows", [
    (("slow", 27.0349, 0.6476), ("fast", 28.7888, 0.1636)),
    (("fast", 28.7888, 0.1636), ("slow", 27.0349, 0.6476)),
])
def test_worst_of_both_corners(tmp_path, rows):
    result = run_folder(tmp_path, VIOLATION, slack_report(*rows))
    assert result.returncode == 0, result.stderr
    assert "drc_violations = 1" in result.stdout
    assert "setup_slack_ns = 27.035" in result.stdout
    assert "hold_slack_ns = 0.164" in result.stdout


@pytest.mark.parametrize("drc, slack", [
    (None, slack_report(("slow", 1.0, 2.0), ("fast", 1.0, 2.0))),
    ("", None),
    ("", "worst slack max 27.03\n"),
])
def test_missing_or_garbled_report_fails(tmp_path, drc, slack):
    result = run_folder(tmp_path, drc, slack)
    assert result.returncode != 0
    assert "=" not in result.stdout
