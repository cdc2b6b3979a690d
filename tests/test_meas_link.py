import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from dasla_meas import DataError, bit_errors, eye_opening, eye_title, jitter_pp, crossings, plot_eye, prbs, settled_pp, swing_pp, write_bits  # noqa: E402

UI = 400e-12
ORIGIN = 20e-9
SENT = np.concatenate([prbs(7), prbs(7)])
STOP = ORIGIN + (SENT.size + 8) * UI


def nrz(bits, delay=0.0, shifts=None, levels=None, ramp=50e-12, step=2e-12):
    """Linear-edged NRZ, holding the last bit before the first, as the bench stimulus does."""
    levels = np.where(np.asarray(bits) == 1, 0.2, -0.2) if levels is None else np.asarray(levels, float)
    shifts = np.zeros(levels.size) if shifts is None else np.asarray(shifts, float)
    corners, previous = [(0.0, levels[-1])], levels[-1]
    for index, level in enumerate(levels):
        if level != previous:
            centre = ORIGIN + index * UI + delay + shifts[index]
            corners += [(centre - ramp / 2, previous), (centre + ramp / 2, level)]
        previous = level
    time = np.arange(0.0, STOP, step)
    corners = np.array(corners)
    return time, np.interp(time, corners[:, 0], corners[:, 1])


def every(count, value):
    return np.where(np.arange(SENT.size) % count == 0, value, 0.0)


# EYE

def test_eye_of_a_clean_signal():
    time, values = nrz(SENT, delay=100e-12)
    eye = eye_opening(time, values, ORIGIN, UI, ORIGIN + 2e-9, ORIGIN + 100e-9)
    assert eye.height == pytest.approx(0.4, rel=1e-3)
    assert eye.width == pytest.approx(1.0, abs=1e-9)
    assert eye.phase == pytest.approx(300e-12, abs=2e-12)


@pytest.mark.parametrize("weak_one, weak_zero, height", [(0.22, -0.3, 0.52), (0.3, -0.18, 0.48)])
def test_eye_height_takes_the_weakest_level(weak_one, weak_zero, height):
    weak = np.arange(SENT.size) % 5 == 0
    levels = np.where(SENT == 1, np.where(weak, weak_one, 0.3), np.where(weak, weak_zero, -0.3))
    time, values = nrz(SENT, levels=levels)
    eye = eye_opening(time, values, ORIGIN, UI, ORIGIN + 2e-9, ORIGIN + 100e-9)
    assert eye.height == pytest.approx(height, rel=1e-3)


@pytest.mark.parametrize("shift, width", [(41e-12, 0.8975), (-61e-12, 0.8475)])
def test_eye_width_loses_the_edge_spread(shift, width):
    """Every third edge moved by the shift: the crossings spread by |shift|, width = 1 - |shift| / UI."""
    time, values = nrz(SENT, shifts=every(3, shift))
    eye = eye_opening(time, values, ORIGIN, UI, ORIGIN + 2e-9, ORIGIN + 100e-9)
    assert eye.width == pytest.approx(width, abs=1e-6)
    assert eye.height == pytest.approx(0.4, rel=1e-3)


def test_eye_width_ignores_slow_edges():
    """Slow edges that all cross at one phase leave the zero-threshold width at a full UI."""
    time, values = nrz(SENT, ramp=300e-12)
    eye = eye_opening(time, values, ORIGIN, UI, ORIGIN + 2e-9, ORIGIN + 100e-9)
    assert eye.width == pytest.approx(1.0, abs=1e-9)


def test_eye_title_states_the_width_and_the_spread():
    time, values = nrz(SENT, shifts=every(3, 40e-12))
    eye = eye_opening(time, values, ORIGIN, UI, ORIGIN + 2e-9, ORIGIN + 100e-9)
    spread = jitter_pp(crossings(time, values, ORIGIN + 2e-9, ORIGIN + 100e-9), ORIGIN, UI)
    title = eye_title("link", eye, spread, UI)
    assert "height 400.0 mV, width 0.900 UI" in title
    assert "400 ps UI less 40.0 ps p-p of zero crossings" in title


def test_eye_plot(tmp_path):
    time, values = nrz(SENT, delay=100e-12)
    plot_eye(tmp_path / "eye.png", time, values, ORIGIN, UI, ORIGIN + 2e-9, ORIGIN + 100e-9)
    assert (tmp_path / "eye.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# SETTLED LEVEL

LAST = (ORIGIN + 127 * UI, ORIGIN + 254 * UI)  # the second pattern


def test_settled_level_of_asymmetric_levels():
    """Ones at +0.25 V and zeros at -0.15 V settle 0.40 V apart, wherever zero lies."""
    levels = np.where(SENT == 1, 0.25, -0.15)
    time, values = nrz(SENT, delay=120e-12, levels=levels)
    assert settled_pp(time, values, ORIGIN, UI, *LAST) == pytest.approx(0.40, abs=1e-9)


def test_settled_level_averages_the_weak_bits_and_ignores_the_peaks():
    """Every fifth bit is weak (0.2 V against 0.3 V). The swing keeps the peaks, 0.6 V;
    the settled level is the mean one less the mean zero over the 127 eye centres."""
    weak = np.arange(SENT.size) % 5 == 0
    levels = np.where(SENT == 1, 1.0, -1.0) * np.where(weak, 0.2, 0.3)
    time, values = nrz(SENT, delay=120e-12, levels=levels)
    sampled = slice(127, 254)
    ones, weak_ones = SENT[sampled] == 1, weak[sampled] & (SENT[sampled] == 1)
    zeros, weak_zeros = SENT[sampled] == 0, weak[sampled] & (SENT[sampled] == 0)
    expected = (0.3 - 0.1 * weak_ones.sum() / ones.sum()) + (0.3 - 0.1 * weak_zeros.sum() / zeros.sum())
    assert 0.55 < expected < 0.59
    assert settled_pp(time, values, ORIGIN, UI, *LAST) == pytest.approx(expected, abs=1e-9)
    assert swing_pp(time, values, *LAST) == pytest.approx(0.6, abs=1e-9)


def test_settled_level_needs_ones_and_zeros():
    """A signal that crosses zero only in short dips has every eye centre on one side."""
    time = np.arange(0.0, STOP, 2e-12)
    dips = (time % UI) < 20e-12
    with pytest.raises(DataError, match="same sign"):
        settled_pp(time, np.where(dips, -0.1, 0.2), ORIGIN, UI, *LAST)


def test_settled_level_of_a_flat_output_fails():
    time = np.arange(0.0, STOP, 2e-12)
    with pytest.raises(DataError, match="zero crossing"):
        settled_pp(time, np.full(time.size, 0.2), ORIGIN, UI, *LAST)


# BIT ERRORS

@pytest.mark.parametrize("delay", [0.3, 2.0, 2.98, 3.3])
def test_clean_delayed_copy(delay):
    time, values = nrz(SENT, delay=delay * UI)
    result = bit_errors(time, values, SENT, ORIGIN, UI, ORIGIN + 5 * UI, ORIGIN + 250 * UI)
    assert result.errors == 0
    assert result.latency == pytest.approx(delay, abs=0.01)
    assert result.compared >= 244


@pytest.mark.parametrize("flipped", [[150], [60, 61, 200], [20, 90, 91, 92, 230]])
def test_flipped_bits_are_counted(flipped):
    received = SENT.copy()
    received[flipped] ^= 1
    time, values = nrz(received, delay=3.3 * UI)
    result = bit_errors(time, values, SENT, ORIGIN, UI, ORIGIN + 5 * UI, ORIGIN + 250 * UI)
    assert result.errors == len(flipped)
    assert result.latency == pytest.approx(3.3, abs=0.01)


def test_window_from_the_first_bit_sees_the_held_level():
    time, values = nrz(SENT, delay=6.3 * UI)
    result = bit_errors(time, values, SENT, ORIGIN, UI, ORIGIN, ORIGIN + 250 * UI)
    assert result.errors == 0
    assert result.latency == pytest.approx(6.3, abs=0.01)


def test_inverted_output_fails():
    time, values = nrz(SENT, delay=1.5 * UI)
    result = bit_errors(time, -values, SENT, ORIGIN, UI, ORIGIN + 5 * UI, ORIGIN + 250 * UI)
    assert result.errors > 0.3 * result.compared


def test_flat_output_has_no_eye():
    time = np.arange(0.0, STOP, 2e-12)
    with pytest.raises(DataError, match="zero crossing"):
        bit_errors(time, np.full(time.size, 0.2), SENT, ORIGIN, UI, ORIGIN + 5 * UI, ORIGIN + 250 * UI)


# POST SCRIPTS

def run_post(script, folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments],
                          cwd=folder, env=environment, capture_output=True, text=True, timeout=60)


def figures(output):
    lines = output.splitlines()
    assert all(re.fullmatch(r"\w+ = -?\d+(\.\d+)?", line) for line in lines), output
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def save(path, time, values):
    np.savetxt(path, np.column_stack([time, values]), fmt=" %.10e")


def test_prbs_post_prints_swing_and_jitter(tmp_path):
    settling = np.arange(SENT.size) < 120
    levels = np.where(SENT == 1, 0.2, -0.2) * np.where(settling, 1.5, 1.0)
    shifts = every(4, 6e-12) + np.where(settling, 30e-12, 0.0)
    time, values = nrz(SENT, delay=300e-12, shifts=shifts, levels=levels)
    save(tmp_path / "prbs.dat", time, values)
    run = run_post("prbs_post.py", tmp_path, "--start", "20n", "--ui", "400p", "--patterns", "2")
    assert run.returncode == 0, run.stderr
    result = figures(run.stdout)
    assert result["swing_mvpp"] == pytest.approx(400.0, abs=0.01)
    assert result["settled_mvpp"] == pytest.approx(400.0, abs=0.01)
    assert result["dj_pp_ps"] == pytest.approx(6.0, abs=0.05)


def test_prbs_post_settled_level_leaves_out_the_peaks(tmp_path):
    """Ones at +0.25 V with every fifth at +0.35 V, zeros at -0.15 V: the swing takes the
    peak, 500 mV, and the settled level the means, 400 mV plus a fifth-weighted share."""
    strong = np.arange(SENT.size) % 5 == 0
    levels = np.where(SENT == 1, np.where(strong, 0.35, 0.25), -0.15)
    time, values = nrz(SENT, delay=300e-12, levels=levels)
    save(tmp_path / "prbs.dat", time, values)
    run = run_post("prbs_post.py", tmp_path, "--start", "20n", "--ui", "400p", "--patterns", "2")
    assert run.returncode == 0, run.stderr
    result = figures(run.stdout)
    ones = SENT[127:254] == 1
    share = (strong[127:254] & ones).sum() / ones.sum()
    assert result["swing_mvpp"] == pytest.approx(500.0, abs=0.01)
    assert result["settled_mvpp"] == pytest.approx(400.0 + 100.0 * share, abs=0.01)
    assert 410.0 < result["settled_mvpp"] < 430.0


@pytest.mark.parametrize("content, message", [
    (None, "cannot read"),
    ("", "no data"),
    (" 0.0 0.1\n 1e-9 0.x2\n", "not a number"),
    (" 0.0 0.1\n 1e-9 -0.1\n", "data covers"),
])
def test_prbs_post_fails_on_bad_data(tmp_path, content, message):
    if content is not None:
        (tmp_path / "prbs.dat").write_text(content)
    run = run_post("prbs_post.py", tmp_path, "--start", "20n", "--patterns", "2")
    assert run.returncode != 0
    assert message in run.stderr
    assert run.stdout == ""


def save_los(path, los_falls=(12e-9,), end=STOP):
    """LOS, CAL_SHORT and CAL_DONE as the link deck writes them: calibration from 2 to 8 ns, done at 10 ns."""
    time = np.arange(0.0, end, 0.1e-9)

    def logic(changes, level):
        trace = np.full(time.size, level)
        for moment in changes:
            trace = np.where(time >= moment, 1.8 - trace, trace)
        return trace

    columns = [logic(los_falls, 1.8), logic((2e-9, 8e-9), 0.0), logic((10e-9,), 0.0)]
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]), fmt=" %.10e")


def test_link_post_counts_errors_and_writes_the_eye(tmp_path):
    received = SENT.copy()
    received[[100, 101]] ^= 1
    time, values = nrz(received, delay=1.7 * UI)
    save(tmp_path / "link.dat", time, values)
    save_los(tmp_path / "link_los.dat")
    write_bits(tmp_path / "prbs7.bits", SENT, ORIGIN, UI, "test")
    run = run_post("link_post.py", tmp_path, "--bits", "prbs7.bits", "--start", "22n", "--stop", "120n", "--eye", "eye.png")
    assert run.returncode == 0, run.stderr
    result = figures(run.stdout)
    assert result == {"bit_errors": 2, "latency_ui": pytest.approx(1.7, abs=0.01), "los_during_cal": 1,
                      "los_valid_after_cal_ns": pytest.approx(2.0, abs=0.1), "los_toggles": 0}
    assert (tmp_path / "eye.png").read_bytes()[:4] == b"\x89PNG"


def test_link_post_counts_los_toggles(tmp_path):
    time, values = nrz(SENT, delay=1.7 * UI)
    save(tmp_path / "link.dat", time, values)
    save_los(tmp_path / "link_los.dat", los_falls=(12e-9, 50e-9, 60e-9))
    write_bits(tmp_path / "prbs7.bits", SENT, ORIGIN, UI, "test")
    run = run_post("link_post.py", tmp_path, "--bits", "prbs7.bits", "--start", "22n", "--stop", "120n")
    assert run.returncode == 0, run.stderr
    result = figures(run.stdout)
    assert result["los_toggles"] == 2
    assert result["los_valid_after_cal_ns"] == pytest.approx(50.0, abs=0.1)


def test_link_post_fails_when_los_never_deasserts(tmp_path):
    time, values = nrz(SENT, delay=1.7 * UI)
    save(tmp_path / "link.dat", time, values)
    save_los(tmp_path / "link_los.dat", los_falls=())
    write_bits(tmp_path / "prbs7.bits", SENT, ORIGIN, UI, "test")
    run = run_post("link_post.py", tmp_path, "--bits", "prbs7.bits", "--start", "22n", "--stop", "120n")
    assert run.returncode != 0
    assert "LOS is high at the end" in run.stderr


def test_link_post_fails_without_the_sent_bits(tmp_path):
    time, values = nrz(SENT)
    save(tmp_path / "link.dat", time, values)
    run = run_post("link_post.py", tmp_path, "--bits", "none.bits", "--start", "22n", "--stop", "120n")
    assert run.returncode != 0
    assert "cannot read sent bits" in run.stderr


# LINK SUMMARY

LINK_LOG = """pin_ratio = 0.492239
done_at             =  1.550489e-06
pin_max             =  5.000020e-03 at=  1.853184e-06
code_bit            =  1.799948e+00
vin_pins_mvpp = 10
final_code = 41
"""
LINK_DECK = """* link
.param vdd=1.8
venable enable_source 0 pwl(0 0 160n 0 160.2n {vdd})
"""


def link_folder(folder, log=LINK_LOG, deck=LINK_DECK, data=None):
    """Run folder of the link bench: two flipped bits, every third edge 40 ps late, +-0.2 V."""
    received = SENT.copy()
    received[[100, 101]] ^= 1
    time, values = nrz(received, delay=1.7 * UI, shifts=every(3, 40e-12))
    save(folder / "link.dat", time, values)
    save_los(folder / "link_los.dat")
    if data is not None:
        (folder / "link.dat").write_text(data)
    for name, text in (("run.log", log), ("run.sp", deck)):
        if text is not None:
            (folder / name).write_text(text)
    write_bits(folder / "prbs7.bits", SENT, ORIGIN, UI, "test")


def test_link_summary_of_a_known_run(tmp_path):
    link_folder(tmp_path)
    run = run_post("link_post.py", tmp_path, "--run", ".", "--bits", "prbs7.bits", "--start", "22n", "--stop", "120n",
                   "--eye", "eye.png")
    assert run.returncode == 0, run.stderr
    rows = dict(re.fullmatch(r"  (\w+(?: \w+)*)\s{2,}(.*)", line).groups() for line in run.stdout.splitlines()[1:])
    assert rows["pin amplitude"] == "10.0 mVpp"
    assert rows["final code"] == "41"
    assert rows["calibration time"] == "1.390 us from CAL_EN"
    assert re.fullmatch(r"2 of 24\d bits, 22 to 120 ns", rows["bit errors"])
    assert rows["eye height"] == "400.0 mV"
    assert rows["eye width"] == "0.900 UI, 360.0 ps"
    assert rows["eye diagram"] == "eye.png"
    assert rows["LOS in calibration"] == "high throughout"
    assert rows["LOS low"] == "2.0 ns after CAL_DONE, 0 edges after"
    assert (tmp_path / "eye.png").read_bytes()[:4] == b"\x89PNG"


@pytest.mark.parametrize("files, message", [
    ({"log": None}, "cannot read log"),
    ({"log": LINK_LOG.replace("final_code = 41\n", "")}, "no final_code in the log"),
    ({"deck": "* link\n.param vdd=1.8\n"}, "no PWL source venable"),
    ({"deck": LINK_DECK.replace("{vdd}", "{vhigh}")}, "cannot read '{vhigh}'"),
    ({"data": " 0.0 0.1\n 1e-9 0.x2\n"}, "not a number"),
])
def test_link_summary_fails_on_missing_or_garbled_input(tmp_path, files, message):
    link_folder(tmp_path, **files)
    run = run_post("link_post.py", tmp_path, "--run", ".", "--bits", "prbs7.bits", "--start", "22n", "--stop", "120n")
    assert run.returncode != 0
    assert message in run.stderr
    assert run.stdout == ""
