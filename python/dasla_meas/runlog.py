import re
from pathlib import Path

import numpy as np

from .errors import DataError
from .units import parse_quantity

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s+at=\s*\S+)?\s*$", re.M)
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.I | re.M)


def read_text(path, what):
    path = Path(path)
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise DataError(f"cannot read {what} {path}: {error.strerror}") from error


def log_figures(path, names):
    """Values of the named figures in an ngspice log, from echo and meas lines.

    A name printed more than once takes its last value. A missing name is an
    error, because ngspice prints no line for a meas that failed.
    """
    found = {name: float(value) for name, value in FIGURE.findall(read_text(path, "log"))}
    missing = [name for name in names if name not in found]
    if missing:
        raise DataError(f"{path}: no {', '.join(missing)} in the log")
    return {name: found[name] for name in names}


def pwl_crossing(path, source, level):
    """First time the PWL of a voltage source in a deck rises through a level.

    Values in braces are read from the deck's own .param lines.
    """
    text = read_text(path, "deck")
    params = {name.lower(): value for name, value in PARAM.findall(text)}
    line = re.search(rf"^{re.escape(source)}\s.*?\bpwl\s*\(([^)]*)\)", text, re.I | re.M)
    if not line:
        raise DataError(f"{path}: no PWL source {source}")

    values = []
    for token in line.group(1).split():
        name = token[1:-1].strip().lower() if token.startswith("{") and token.endswith("}") else None
        try:
            values.append(parse_quantity(params[name] if name else token))
        except (KeyError, ValueError):
            raise DataError(f"{path}: cannot read {token!r} in the PWL of {source}") from None
    if len(values) < 4 or len(values) % 2:
        raise DataError(f"{path}: the PWL of {source} has {len(values)} numbers, not time and value pairs")

    times, volts = np.array(values[0::2]), np.array(values[1::2])
    rising = np.flatnonzero((volts[:-1] < level) & (volts[1:] >= level))
    if not rising.size:
        raise DataError(f"{path}: the PWL of {source} never rises through {level:g} V")
    index = rising[0]
    share = (level - volts[index]) / (volts[index + 1] - volts[index])
    return float(times[index] + share * (times[index + 1] - times[index]))
