import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "python"))

from model_fit import solver_trouble  # noqa: E402

CONVERGED = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
x1_cm = 1.2
"""

FALLBACK = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
"""


def test_a_completed_stepping_is_clean():
    assert solver_trouble(CONVERGED) == []


def test_a_failure_that_a_later_stepping_completes_is_clean():
    assert solver_trouble(FALLBACK) == []


def test_a_failure_with_no_stepping_after_it_counts():
    assert solver_trouble("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n") == [
        "Warning: Dynamic gmin stepping failed"]


def test_a_failure_that_the_next_stepping_does_not_mend_counts():
    log = FALLBACK.replace("True gmin stepping completed", "True gmin stepping failed") + \
        "Note: Starting source stepping\nNote: Source stepping completed\n"
    assert solver_trouble(log) == ["Warning: Dynamic gmin stepping failed"]


def test_the_transient_operating_point_and_errors_count():
    log = FALLBACK + "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    assert solver_trouble(log) == ["Warning: source stepping failed", "Note: Transient op started",
                                   "Note: Transient op finished successfully"]
    assert solver_trouble("Error: no such vector x1p\n") == ["Error: no such vector x1p"]
    assert solver_trouble("doAnalyses: TRAN:  Timestep too small\n") == ["doAnalyses: TRAN:  Timestep too small"]
