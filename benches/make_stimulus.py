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
    parser.add_argument("--lead", type=int, default=0, help="bits from the end of the pattern sent before the first repetition")
    parser.add_argument("--rate", type=parse_quantity, default=2.5e9, help="bit rate (b/s)")
    parser.add_argument("--edge", type=parse_quantity, default=30e-12, help="20%% to 80%% edge time (s)")
    parser.add_argument("--order", type=int, choices=(7, 15), default=7, help="PRBS order")
    args = parser.parse_args()

    if args.patterns < 1 or args.rate <= 0:
        parser.error("patterns and rate must be positive")
    pattern = list(prbs(args.order))
    if not 0 <= args.lead <= len(pattern):
        parser.error(f"lead must be 0 to {len(pattern)} bits")
    command = " ".join(["benches/make_stimulus.py", *sys.argv[1:]])

    # The lead gives the first measured bit the history of a running stream.
    bits = pattern[len(pattern) - args.lead:] + pattern * args.patterns
    ui = 1 / args.rate
    end = args.settle + len(bits) * ui
    marks = {"last_pattern_from": end - len(pattern) * ui, "last_pattern_to": end}
    try:
        write_stimulus(args.output, bits, args.settle, ui, args.edge, command, marks=marks)
    except ValueError as error:
        parser.error(str(error))


if __name__ == "__main__":
    main()
