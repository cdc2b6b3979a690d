import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from dasla_meas import DataError, read_waveform, read_wrdata  # noqa: E402

ROWS = [(0.0, 0.1), (1e-12, 0.2), (2e-12, -0.3)]


def write(path, rows):
    path.write_text("".join(" ".join(f" {value:.10e}" for value in row) + " \n" for row in rows))
    return path


def test_one_vector(tmp_path):
    time, values = read_waveform(write(tmp_path / "one.dat", ROWS))
    assert np.array_equal(time, [0.0, 1e-12, 2e-12])
    assert np.array_equal(values, [0.1, 0.2, -0.3])


def test_two_vectors_with_repeated_scale(tmp_path):
    rows = [(time, first, time, -first) for time, first in ROWS]
    time, values = read_wrdata(write(tmp_path / "two.dat", rows), vectors=2)
    assert np.array_equal(values[0], [0.1, 0.2, -0.3])
    assert np.array_equal(values[1], [-0.1, -0.2, 0.3])


def test_single_scale_and_header(tmp_path):
    path = tmp_path / "single.dat"
    path.write_text(" time v(a) v(b)\n" + "".join(f" {time:e} {first:e} {2 * first:e}\n" for time, first in ROWS))
    time, values = read_wrdata(path, vectors=2)
    assert np.array_equal(values[1], [0.2, 0.4, -0.6])


def test_missing_file(tmp_path):
    with pytest.raises(DataError, match="cannot read .*none.dat"):
        read_waveform(tmp_path / "none.dat")


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_empty_file(tmp_path, text):
    path = tmp_path / "empty.dat"
    path.write_text(text)
    with pytest.raises(DataError, match="no data"):
        read_waveform(path)


def test_garbled_line(tmp_path):
    path = write(tmp_path / "garbled.dat", ROWS)
    lines = path.read_text().splitlines()
    lines[1] = " 1.0000000000e-12  2.00000#0000e-01"
    path.write_text("\n".join(lines))
    with pytest.raises(DataError, match=r"garbled.dat:2: not a number"):
        read_waveform(path)


def test_garbled_first_line_is_not_a_header(tmp_path):
    path = write(tmp_path / "first.dat", ROWS)
    path.write_text(" 0.0000000000e+00  1.00000x0000e-01\n" + path.read_text())
    with pytest.raises(DataError, match=r"first.dat:1: not a number"):
        read_waveform(path)


def test_wrong_column_count(tmp_path):
    path = write(tmp_path / "short.dat", ROWS)
    path.write_text(path.read_text() + " 3.0000000000e-12\n")
    with pytest.raises(DataError, match=r":4: 1 columns, expected 2"):
        read_waveform(path)


def test_column_count_changes(tmp_path):
    rows = [(time, first, time, first) for time, first in ROWS]
    path = write(tmp_path / "mixed.dat", rows[:2] + [(2e-12, 0.1, 0.2)])
    with pytest.raises(DataError, match=r":3: 3 columns, expected 4"):
        read_wrdata(path, vectors=2)


def test_scale_columns_differ(tmp_path):
    rows = [(time, first, time + 1e-15, first) for time, first in ROWS]
    with pytest.raises(DataError, match="scale columns differ"):
        read_wrdata(write(tmp_path / "skew.dat", rows), vectors=2)


def test_scale_goes_backwards(tmp_path):
    with pytest.raises(DataError, match="backwards at data row 3"):
        read_waveform(write(tmp_path / "twice.dat", [ROWS[0], ROWS[1], ROWS[0]]))


def test_nan(tmp_path):
    with pytest.raises(DataError, match="nan"):
        read_waveform(write(tmp_path / "nan.dat", ROWS + [(3e-12, float("nan"))]))
