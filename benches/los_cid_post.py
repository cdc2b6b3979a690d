#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from dasla_meas import DataError, high_spans, log_figures, read_wrdata, settles_low  # noqa: E402

LOGIC_THRESHOLD = 0.9  # V


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        sys.exit("los_cid_post: SIGNOFF_DIR is not set")
    run = Path(os.environ["SIGNOFF_DIR"])
    try:
        figures = log_figures(run / "run.log", ["cid_ones_at_ns", "cid_zeros_at_ns"])
        time, (los, short) = read_wrdata(run / "los_cid.dat", 2)
        spans = high_spans(time, short, LOGIC_THRESHOLD)
        if not spans:
            raise DataError("CAL_SHORT is never high")
        released = spans[-1][1]
        _, toggles, first_low = settles_low(time, los, released, LOGIC_THRESHOLD)
        first_run = min(figures["cid_ones_at_ns"], figures["cid_zeros_at_ns"]) * 1e-9
        # A detector that is not yet low when the first run starts has not been tested by it.
        if first_low >= first_run:
            raise DataError(f"LOS first falls at {first_low * 1e9:.1f} ns, not before the first run at "
                            f"{first_run * 1e9:.1f} ns")
    except DataError as error:
        sys.exit(f"los_cid_post: {error}")

    print(f"los_low_at_ns = {first_low * 1e9:.1f}")
    print(f"los_toggles = {toggles}")


if __name__ == "__main__":
    main()
