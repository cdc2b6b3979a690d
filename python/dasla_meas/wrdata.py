from pathlib import Path

import numpy as np

from .errors import DataError


def read_wrdata(path, vectors=1):
    """Read an ngspice wrdata ASCII file and return (x, ys), ys shaped (vectors, rows).

    Both layouts are accepted: a scale column before every vector (the
    default) or a single scale column (wr_singlescale). A header of vector
    names (wr_vecnames) may stand on the first line.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from error

    layouts = {2 * vectors: "repeated", vectors + 1: "single"}
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if not rows and number == 1 and _is_header(fields):
                continue
            raise DataError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
        width = len(rows[0]) if rows else None
        if len(values) not in layouts or width not in (None, len(values)):
            expected = width or " or ".join(str(count) for count in sorted(set(layouts)))
            raise DataError(f"{path}:{number}: {len(values)} columns, expected {expected} for {vectors} vector(s)")
        rows.append(values)

    if not rows:
        raise DataError(f"{path}: no data")
    data = np.array(rows).T
    if not np.isfinite(data).all():
        raise DataError(f"{path}: contains nan or inf")

    if layouts[data.shape[0]] == "repeated":
        x, ys = data[0], data[1::2]
        if not np.array_equal(data[::2], np.broadcast_to(x, (vectors, x.size))):
            raise DataError(f"{path}: scale columns differ between vectors")
    else:
        x, ys = data[0], data[1:]
    if np.any(np.diff(x) < 0):
        row = int(np.argmax(np.diff(x) < 0)) + 2
        raise DataError(f"{path}: scale goes backwards at data row {row}, as when two runs are appended")
    return x, ys


def read_waveform(path):
    """(time, values) of a file holding a single vector."""
    x, ys = read_wrdata(path, 1)
    return x, ys[0]


def _is_header(fields):
    return all(not _is_number(field) for field in fields)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
