#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

REPORTS = Path("reports/sky130hd/dasla_cal/base")
CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def routing_violations(text):
    count = sum(1 for line in text.splitlines() if line.startswith("violation type:"))
    if count == 0 and text.strip():
        raise ReportError("routing report holds no violation entry")
    return count


def corner_slacks(text):
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != ["corner", "setup_ns", "hold_ns"]:
        raise ReportError("slack report has no header")
    slacks = {}
    for fields in lines[1:]:
        if len(fields) != 3 or fields[0] in slacks:
            raise ReportError(f"unreadable slack line: {' '.join(fields)}")
        try:
            slacks[fields[0]] = (float(fields[1]), float(fields[2]))
        except ValueError:
            raise ReportError(f"unreadable slack line: {' '.join(fields)}") from None
    if sorted(slacks) != sorted(CORNERS):
        raise ReportError(f"slack report has corners {sorted(slacks)}, expected {sorted(CORNERS)}")
    return slacks


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def main():
    parser = argparse.ArgumentParser(description="Routing violations and worst slack from a finished flow run.")
    parser.add_argument("run", type=Path, help="run folder of the flow (its WORK_HOME)")
    args = parser.parse_args()

    try:
        violations = routing_violations(read(args.run / REPORTS / "5_route_drc.rpt"))
        slacks = corner_slacks(read(args.run / REPORTS / "6_corner_slack.rpt"))
    except ReportError as error:
        sys.exit(f"figures: {error}")

    for corner, (setup, hold) in slacks.items():
        print(f"{corner} corner: setup {setup:.3f} ns, hold {hold:.3f} ns")
    print(f"drc_violations = {violations}")
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks.values()):.3f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks.values()):.3f}")


if __name__ == "__main__":
    main()
