#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from dasla_meas import parse_quantity, prbs, write_stimulus  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Write a normalised PRBS pattern as an ngspice PWL source, and the bits it sends.")
    parser.add_argument("output", type=Path, help="source file, for example build/stim/prbs7.sp")
    parser.add_argument("--settle", type=parse_quantity, required=True, help="time before the first bit (s)")
    parser.add_argument("--patterns", type=int, required=True, help="repetitions of the pattern")
    parser.add_argument("--rate", type=parse_quantity, default=2.5e9, help="bit rate (b/s)")
    parser.add_argument("--edge", type=parse_quantity, default=30e-12, help="20%% to 80%% edge time (s)")
    parser.add_argument("--order", type=int, choices=(7, 15), default=7, help="PRBS order")
    args = parser.parse_args()

    if args.patterns < 1 or args.rate <= 0:
        parser.error("patterns and rate must be positive")
    command = " ".join(["benches/make_stimulus.py", *sys.argv[1:]])
    bits = list(prbs(args.order)) * args.patterns
    try:
        write_stimulus(args.output, bits, args.settle, 1 / args.rate, args.edge, command)
    except ValueError as error:
        parser.error(str(error))


if __name__ == "__main__":
    main()
