#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from dasla_meas import DataError, crossings, jitter_pp, parse_quantity, read_waveform, settled_pp, swing_pp  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Swing, settled level and zero-crossing jitter of the last PRBS pattern in $SIGNOFF_DIR/prbs.dat.")
    parser.add_argument("--start", type=parse_quantity, required=True, help="time of the first bit (s)")
    parser.add_argument("--ui", type=parse_quantity, default=400e-12, help="unit interval (s)")
    parser.add_argument("--patterns", type=int, required=True, help="patterns sent")
    parser.add_argument("--order", type=int, choices=(7, 15), default=7, help="PRBS order")
    parser.add_argument("--data", type=Path, help="wrdata file, instead of $SIGNOFF_DIR/prbs.dat")
    args = parser.parse_args()

    if args.data is None and not os.environ.get("SIGNOFF_DIR"):
        sys.exit("prbs_post: SIGNOFF_DIR is not set and no --data was given")
    data = args.data or Path(os.environ["SIGNOFF_DIR"]) / "prbs.dat"
    pattern = (2**args.order - 1) * args.ui
    stop = args.start + args.patterns * pattern

    try:
        time, volts = read_waveform(data)
        swing = swing_pp(time, volts, stop - pattern, stop)
        settled = settled_pp(time, volts, args.start, args.ui, stop - pattern, stop)
        jitter = jitter_pp(crossings(time, volts, stop - pattern, stop), args.start, args.ui)
    except DataError as error:
        sys.exit(f"prbs_post: {error}")

    print(f"swing_mvpp = {swing * 1e3:.3f}")
    print(f"settled_mvpp = {settled * 1e3:.3f}")
    print(f"overshoot_pct = {(swing / settled - 1) * 100:.3f}")
    print(f"dj_pp_ps = {jitter * 1e12:.3f}")


if __name__ == "__main__":
    main()
