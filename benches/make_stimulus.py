#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from dasla_meas import parse_quantity, prbs, write_stimulus  # noqa: E402


def run_length(bits, level):
    count = 0
    for bit in bits:
        if bit != level:
            break
        count += 1
    return count


def main():
    parser = argparse.ArgumentParser(description="Write a normalised PRBS pattern as an ngspice PWL source, and the bits it sends.")
    parser.add_argument("output", type=Path, help="source file, for example build/stim/prbs7.sp")
    parser.add_argument("--settle", type=parse_quantity, required=True, help="time before the first bit (s)")
    parser.add_argument("--patterns", type=int, required=True, help="repetitions of the pattern")
    parser.add_argument("--lead", type=int, default=0, help="bits from the end of the pattern sent before the first repetition")
    parser.add_argument("--rate", type=parse_quantity, default=2.5e9, help="bit rate (b/s)")
    parser.add_argument("--edge", type=parse_quantity, default=30e-12, help="20%% to 80%% edge time (s)")
    parser.add_argument("--order", type=int, choices=(7, 15), default=7, help="PRBS order")
    parser.add_argument("--idle", action="store_true", help="hold the middle level before the first bit, not the last bit")
    parser.add_argument("--cid", type=int, default=0,
                        help="send this many ones after the patterns, the patterns again, as many zeros and the patterns again")
    args = parser.parse_args()

    if args.patterns < 1 or args.rate <= 0 or args.cid < 0:
        parser.error("patterns and rate must be positive and cid not negative")
    pattern = list(prbs(args.order))
    if not 0 <= args.lead <= len(pattern):
        parser.error(f"lead must be 0 to {len(pattern)} bits")
    command = " ".join(["benches/make_stimulus.py", *sys.argv[1:]])

    # The lead gives the first measured bit the history of a running stream.
    bits = pattern[len(pattern) - args.lead:] + pattern * args.patterns
    ui = 1 / args.rate
    marks = {}

    # Consecutive identical digits, each run framed by data. The bits of the
    # pattern next to a run that share its level count towards it.
    if args.cid:
        for name, level in (("ones", 1), ("zeros", 0)):
            before = run_length(reversed(bits), level)
            after = run_length(pattern, level)
            if args.cid < before + after:
                parser.error(f"cid must be at least {before + after}, the pattern's own run")
            marks[f"cid_{name}_from"] = args.settle + (len(bits) - before) * ui
            bits += [level] * (args.cid - before - after)
            marks[f"cid_{name}_to"] = args.settle + (len(bits) + after) * ui
            bits += pattern * args.patterns

    end = args.settle + len(bits) * ui
    marks.update({"last_pattern_from": end - len(pattern) * ui, "last_pattern_to": end})
    try:
        write_stimulus(args.output, bits, args.settle, ui, args.edge, command, marks=marks,
                       idle=0.0 if args.idle else None)
    except ValueError as error:
        parser.error(str(error))


if __name__ == "__main__":
    main()
