#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from dasla_meas import DataError, bit_errors, parse_quantity, plot_eye, read_bits, read_waveform  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Bit errors of the received PRBS in $SIGNOFF_DIR/link.dat against the sent bits.")
    parser.add_argument("--start", type=parse_quantity, required=True, help="start of the compared window (s)")
    parser.add_argument("--stop", type=parse_quantity, required=True, help="end of the compared window (s)")
    parser.add_argument("--bits", type=Path, default=ROOT / "build/stim/prbs7.bits", help="sent bits from make_stimulus.py")
    parser.add_argument("--eye", type=Path, help="also write an eye diagram to this PNG")
    parser.add_argument("--data", type=Path, help="wrdata file, instead of $SIGNOFF_DIR/link.dat")
    args = parser.parse_args()

    if args.data is None and not os.environ.get("SIGNOFF_DIR"):
        sys.exit("link_post: SIGNOFF_DIR is not set and no --data was given")
    data = args.data or Path(os.environ["SIGNOFF_DIR"]) / "link.dat"

    try:
        sent, origin, ui = read_bits(args.bits)
        if args.start < origin:
            raise DataError(f"window starts at {args.start:g} s, before the first bit at {origin:g} s")
        time, volts = read_waveform(data)
        result = bit_errors(time, volts, sent, origin, ui, args.start, args.stop)
        if args.eye:
            plot_eye(args.eye, time, volts, origin, ui, args.start, args.stop, title="link")
    except DataError as error:
        sys.exit(f"link_post: {error}")

    print(f"bit_errors = {result.errors}")
    print(f"latency_ui = {result.latency:.3f}")


if __name__ == "__main__":
    main()
