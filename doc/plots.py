#!/usr/bin/env python3
"""Datasheet plots from the run folders of `make datasheet-runs`."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from dasla_meas import DataError, plot_eye, read_bits, read_waveform, read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
UI = 400e-12
PATTERN = 127 * UI
LINK_WINDOW = (1800e-9, 1900e-9)  # the compared window of the link bench's post command


def frequency_response(run, output):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        frequency, gain = read_waveform(run / "ac" / f"{corner}_vdd_1.71_vicm_1.1" / "ac.dat")
        axes.semilogx(frequency, gain, label=corner)
    axes.set_xlim(1e7, 2e10)
    axes.set_ylim(0, 55)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title("Whole chain, code 32, 1.71 V, vicm 1.1 V, core extracted", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


def eye(run, bits, amplitude, output):
    sent, origin, ui = read_bits(bits)
    time, volts = read_waveform(run / "prbs" / f"tt_vdd_1.71_vinpp_{amplitude}" / "prbs.dat")
    stop = origin + len(sent) * ui
    plot_eye(output, time, volts, origin, ui, stop - PATTERN, stop,
             title=f"tt, 1.71 V, {float(amplitude) * 1e3:.0f} mVpp in,")


def link_eye(run, bits, output):
    sent, origin, ui = read_bits(bits)
    time, volts = read_waveform(run / "link" / "tt" / "link.dat")
    plot_eye(output, time, volts, origin, ui, *LINK_WINDOW, title="link at tt,")


def calibration(run, output):
    time, traces = read_wrdata(run / "cal" / "tt_sample_1" / "cal_trace.dat", 4)
    code, short, enable, done = traces
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True, height_ratios=(2, 1))
    top.step(time * 1e6, code, where="post", color="tab:blue")
    top.set_ylabel("trim code")
    top.set_ylim(-2, 65)
    top.grid(True, alpha=0.3)
    top.set_title("Calibration at tt, first mismatch draw, +2 mV at the pins", fontsize=10)
    bottom.plot(time * 1e6, enable, label="cal_en")
    bottom.plot(time * 1e6, short, label="cal_short")
    bottom.plot(time * 1e6, done, label="cal_done")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("volts")
    bottom.grid(True, alpha=0.3)
    bottom.legend(fontsize=7, loc="center left")
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="spec folder of the signoff sim run")
    parser.add_argument("output", type=Path, help="folder for the PNG files")
    parser.add_argument("--bits", type=Path, default=ROOT / "build/stim/prbs7_link.bits",
                        help="sent bits of the link bench")
    parser.add_argument("--prbs-bits", type=Path, default=ROOT / "build/stim/prbs7_lead.bits",
                        help="sent bits of the prbs bench, whose last pattern is drawn")
    arguments = parser.parse_args()

    try:
        frequency_response(arguments.run, arguments.output / "datasheet_ac.png")
        eye(arguments.run, arguments.prbs_bits, "0.01", arguments.output / "datasheet_eye_10mv.png")
        eye(arguments.run, arguments.prbs_bits, "0.5", arguments.output / "datasheet_eye_500mv.png")
        calibration(arguments.run, arguments.output / "datasheet_cal.png")
        link_eye(arguments.run, arguments.bits, arguments.output / "link_eye.png")
    except DataError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
