#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from dasla_meas import (DataError, bit_errors, eye_opening, log_figures, los_figures, parse_quantity,  # noqa: E402
                        plot_eye, pwl_crossing, read_bits, read_waveform, read_wrdata)

LOGIC_THRESHOLD = 0.9  # V, where the link and cal decks read CAL_EN and CAL_DONE


def read_los(path):
    time, (los, short, done) = read_wrdata(path, 3)
    return los_figures(time, los, short, done, LOGIC_THRESHOLD)


def los_lines(los):
    return [f"los_during_cal = {int(los.during_cal)}",
            f"los_valid_after_cal_ns = {los.low_after_done * 1e9:.1f}",
            f"los_toggles = {los.toggles}"]


def summary(run, result, eye, ui, start, stop, los):
    """Lines for the integrator from the run folder's log and deck, beside the figures of the data."""
    figures = log_figures(run / "run.log", ["vin_pins_mvpp", "final_code", "done_at"])
    enable_at = pwl_crossing(run / "run.sp", "venable", LOGIC_THRESHOLD)
    rows = [
        ("pin amplitude", f"{figures['vin_pins_mvpp']:.1f} mVpp"),
        ("final code", f"{figures['final_code']:.0f}"),
        ("calibration time", f"{(figures['done_at'] - enable_at) * 1e6:.3f} us from CAL_EN"),
        ("bit errors", f"{result.errors} of {result.compared} bits, {start * 1e9:g} to {stop * 1e9:g} ns"),
        ("eye height", f"{eye.height * 1e3:.1f} mV"),
        ("eye width", f"{eye.width:.3f} UI, {eye.width * ui * 1e12:.1f} ps"),
        ("LOS in calibration", "high throughout" if los.during_cal else "low at some point"),
        ("LOS low", f"{los.low_after_done * 1e9:.1f} ns after CAL_DONE, {los.toggles} edges after"),
    ]
    return [f"link run {run}"] + [f"  {name:<20} {value}" for name, value in rows]


def main():
    parser = argparse.ArgumentParser(description="Bit errors of the received PRBS in $SIGNOFF_DIR/link.dat against the sent bits.")
    parser.add_argument("--start", type=parse_quantity, required=True, help="start of the compared window (s)")
    parser.add_argument("--stop", type=parse_quantity, required=True, help="end of the compared window (s)")
    parser.add_argument("--bits", type=Path, default=ROOT / "build/stim/prbs7.bits", help="sent bits from make_stimulus.py")
    parser.add_argument("--eye", type=Path, help="also write an eye diagram to this PNG")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--data", type=Path, help="wrdata file, instead of $SIGNOFF_DIR/link.dat")
    source.add_argument("--run", type=Path, help="finished run folder of the link bench: print a summary "
                        "from its link.dat, run.log and run.sp in place of the sign-off figures")
    args = parser.parse_args()

    if args.data is None and args.run is None and not os.environ.get("SIGNOFF_DIR"):
        sys.exit("link_post: SIGNOFF_DIR is not set and no --data or --run was given")
    if args.run:
        data = args.run / "link.dat"
    else:
        data = args.data or Path(os.environ["SIGNOFF_DIR"]) / "link.dat"
    los_data = data.with_name("link_los.dat")

    try:
        sent, origin, ui = read_bits(args.bits)
        if args.start < origin:
            raise DataError(f"window starts at {args.start:g} s, before the first bit at {origin:g} s")
        time, volts = read_waveform(data)
        result = bit_errors(time, volts, sent, origin, ui, args.start, args.stop)
        los = read_los(los_data)
        if args.run:
            eye = eye_opening(time, volts, origin, ui, args.start, args.stop)
            lines = summary(args.run, result, eye, ui, args.start, args.stop, los)
        else:
            lines = [f"bit_errors = {result.errors}", f"latency_ui = {result.latency:.3f}"] + los_lines(los)
        if args.eye:
            plot_eye(args.eye, time, volts, origin, ui, args.start, args.stop, title="link")
            if args.run:
                lines.append(f"  {'eye diagram':<20} {args.eye}")
    except DataError as error:
        sys.exit(f"link_post: {error}")

    print("\n".join(lines))


if __name__ == "__main__":
    main()
