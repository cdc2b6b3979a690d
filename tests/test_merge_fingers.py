import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge_fingers.py"


def merge(tmp_path, source):
    target = tmp_path / "merged.spice"
    subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], check=True,
                   capture_output=True, text=True)
    return target.read_text().splitlines()


def instances(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("XM"):
            params = dict(word.split("=") for word in words[6:])
            found[tuple(words[1:6])] = {key: float(value) for key, value in params.items()}
    return found


def test_fingers_merge_by_nets_and_keep_drawn_sums(tmp_path):
    merged = instances(merge(tmp_path, ROOT / "tests" / "cases" / "fingers.spice"))
    tail = merged[("tail", "vbn", "vss", "vss", "sky130_fd_pr__nfet_01v8")]
    # Two fingers, one flipped: the source and drain areas stay on their own nets.
    assert tail["m"] == tail["mult"] == 2
    assert tail["w"] == 2
    assert tail["ad"] * 2 == pytest.approx(1.0)
    assert tail["as"] * 2 == pytest.approx(0.58)
    assert tail["pd"] * 2 == pytest.approx(6.2)
    # The two halves of the pair stay apart, so each keeps its own mismatch draw.
    assert merged[("op", "inp", "tail", "vss", "sky130_fd_pr__nfet_01v8_lvt")]["m"] == 2
    assert merged[("on", "inn", "tail", "vss", "sky130_fd_pr__nfet_01v8_lvt")]["m"] == 1
    assert merged[("vss", "vss", "vss", "vss", "sky130_fd_pr__nfet_01v8")]["m"] == 1
    assert len(merged) == 4


def test_other_elements_pass_unchanged(tmp_path):
    lines = merge(tmp_path, ROOT / "tests" / "cases" / "fingers.spice")
    assert "X6 vdd op vss sky130_fd_pr__res_high_po_5p73 l=5.72" in lines
    assert "Cw0 op on 1.5e-15" in lines
    assert lines[-1] == ".ends pair"


def test_a_multiplied_finger_is_refused(tmp_path):
    source = tmp_path / "multiplied.spice"
    source.write_text(".subckt x a b\nX0 a b a b sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2\n.ends x\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "already has m=2" in result.stderr
