import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from dasla_meas import DataError, prbs, write_bits  # noqa: E402

SPEC = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)


def test_link_eye_from_a_link_run(tmp_path):
    ui, origin = 400e-12, 1800e-9 - 4e-9
    sent = np.concatenate([prbs(7), prbs(7)])
    time = np.arange(0.0, 1905e-9, 5e-12)
    slot = np.clip(((time - origin) // ui).astype(int), 0, sent.size - 1)
    (tmp_path / "link" / "tt").mkdir(parents=True)
    np.savetxt(tmp_path / "link" / "tt" / "link.dat", np.column_stack([time, np.where(sent[slot], 0.2, -0.2)]))
    write_bits(tmp_path / "prbs7.bits", sent, origin, ui, "test")
    plots.link_eye(tmp_path, tmp_path / "prbs7.bits", tmp_path / "link_eye.png")
    assert (tmp_path / "link_eye.png").read_bytes()[:4] == b"\x89PNG"


def test_link_eye_without_the_link_run(tmp_path):
    write_bits(tmp_path / "prbs7.bits", prbs(7), 0.0, 400e-12, "test")
    with pytest.raises(DataError, match="link.dat"):
        plots.link_eye(tmp_path, tmp_path / "prbs7.bits", tmp_path / "link_eye.png")


def test_prbs_eye_from_the_last_pattern_of_a_led_stimulus(tmp_path):
    ui, origin = 400e-12, 0.5e-9
    sent = np.concatenate([prbs(7)[-8:], prbs(7)])
    time = np.arange(0.0, origin + (sent.size + 1) * ui, 5e-12)
    slot = np.clip(((time - origin) // ui).astype(int), 0, sent.size - 1)
    folder = tmp_path / "prbs" / "tt_vdd_1.71_vinpp_0.01"
    folder.mkdir(parents=True)
    np.savetxt(folder / "prbs.dat", np.column_stack([time, np.where(sent[slot], 0.2, -0.2)]))
    write_bits(tmp_path / "lead.bits", sent, origin, ui, "test")
    plots.eye(tmp_path, tmp_path / "lead.bits", "0.01", tmp_path / "eye.png")
    assert (tmp_path / "eye.png").read_bytes()[:4] == b"\x89PNG"


def test_prbs_eye_fails_when_the_run_stops_short(tmp_path):
    ui, origin = 400e-12, 0.5e-9
    sent = np.concatenate([prbs(7)[-8:], prbs(7)])
    time = np.arange(0.0, origin + 60 * ui, 5e-12)
    folder = tmp_path / "prbs" / "tt_vdd_1.71_vinpp_0.01"
    folder.mkdir(parents=True)
    np.savetxt(folder / "prbs.dat", np.column_stack([time, np.zeros_like(time)]))
    write_bits(tmp_path / "lead.bits", sent, origin, ui, "test")
    with pytest.raises(DataError):
        plots.eye(tmp_path, tmp_path / "lead.bits", "0.01", tmp_path / "eye.png")
