#!/usr/bin/env python3
"""Datasheet curves and the timing diagram from signoff sim run folders."""
import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from dasla_meas import DataError, code_value, logic_level, read_wrdata, settle_time  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SETTLED_V = 1e-3       # vtail and vbt within 1 mV of their end value
SETTLED_RELATIVE = 0.01  # I_ref within 1%, as the ref_startup row


def read_rows(values):
    """Rows of a signoff values.csv as {row: [(where, value)]}."""
    values = Path(values)
    try:
        handle = values.open(newline="")
    except OSError as error:
        raise DataError(f"cannot read {values}: {error.strerror}") from error
    rows = {}
    with handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DataError(f"{values} has no row, where and value columns")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError:
                raise DataError(f"{values}: unreadable value {record['value']!r}") from None
            rows.setdefault(record["row"], []).append((record["where"], value))
    return rows


def parameter(where, name):
    """Value of NAME=VALUE in a values.csv 'where' field."""
    found = re.search(rf"\b{name}=([-+0-9.eE]+)", where)
    if not found:
        raise DataError(f"no {name} in {where!r}")
    return float(found.group(1))


def sweep(rows, row, name):
    """{corner: sorted [(parameter, value)]} of one row over a swept parameter."""
    if row not in rows:
        raise DataError(f"no {row} row in the run")
    curves = {}
    for where, value in rows[row]:
        corner = where.split()[0]
        curves.setdefault(corner, {})[parameter(where, name)] = value
    return {corner: sorted(points.items()) for corner, points in curves.items()}


def write_csv(path, header, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(lines)


# SWING AGAINST INPUT AMPLITUDE
def swing(values, data, png):
    rows = read_rows(values)
    curves = sweep(rows, "swing", "vinpp")
    settled = sweep(rows, "settled_margin", "vinpp") if "settled_margin" in rows else {}
    write_csv(data, ["corner", "vinpp_mv", "swing_mvpp", "settled_mvpp"],
              [(corner, vinpp * 1e3, value, dict(settled.get(corner, [])).get(vinpp, ""))
               for corner, points in curves.items() for vinpp, value in points])
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        if corner in curves:
            points = curves[corner]
            line, = axes.semilogx([vinpp * 1e3 for vinpp, _ in points], [value for _, value in points], "o-",
                                  label=corner)
            if corner in settled:
                axes.semilogx([vinpp * 1e3 for vinpp, _ in settled[corner]], [value for _, value in settled[corner]],
                              "--", color=line.get_color(), linewidth=0.8)
    axes.axhspan(300, 500, color="tab:green", alpha=0.08, label="300 to 500 mVpp")
    axes.set_xlabel("input amplitude at the pins (mVpp)")
    axes.set_ylabel("output swing (mVpp)")
    axes.set_title("PRBS7 at 2.5 Gb/s, code 32, core extracted, settled eye-centre level dashed", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    plt.close(figure)


# GAIN AND BANDWIDTH AGAINST TEMPERATURE
def temperature(values, data, png):
    rows = read_rows(values)
    gain = sweep(rows, "gain", "temp")
    bandwidth = sweep(rows, "bandwidth", "temp")
    if gain.keys() != bandwidth.keys():
        raise DataError("gain and bandwidth come from different corners")
    write_csv(data, ["corner", "temp_c", "gain_db", "bw_ghz"],
              [(corner, temp, value, dict(bandwidth[corner])[temp])
               for corner, points in gain.items() for temp, value in points])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for corner, points in gain.items():
        top.plot([temp for temp, _ in points], [value for _, value in points], "o-", label=corner)
        bottom.plot([temp for temp, _ in bandwidth[corner]], [value for _, value in bandwidth[corner]], "o-")
    top.axhline(32, color="tab:red", linewidth=0.8)
    bottom.axhline(1.7, color="tab:red", linewidth=0.8)
    top.set_ylabel("gain (dB)")
    bottom.set_ylabel("-3 dB bandwidth (GHz)")
    bottom.set_xlabel("temperature (C)")
    top.set_title("Whole chain, tt process, 1.8 V, vicm 1.2 V, code 32, core extracted", fontsize=10)
    top.legend(fontsize=8)
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    plt.close(figure)


# POWER-UP AND CALIBRATION
def startup_waits(startup):
    """Settling times of one startup run folder's 1 us ramp, from VDD at 90% and from IREF at 100 uA."""
    time, (vdd, iref_pin, relative, vtail, vbt) = read_wrdata(startup / "startup_1us.dat", 5)
    top = vdd.max()
    vdd_90 = time[(vdd >= 0.9 * top).argmax()]
    iref_arrives = time[(iref_pin >= iref_pin[-1] - 0.01).argmax()]
    reference = settle_time(time, relative, 1.0, SETTLED_RELATIVE)
    loops = max(settle_time(time, vtail, vtail[-1], SETTLED_V), settle_time(time, vbt, vbt[-1], SETTLED_V))
    ready = max(reference, loops)
    return {
        "reference_us": (reference - vdd_90) * 1e6,
        "loops_us": (loops - vdd_90) * 1e6,
        "ready_after_vdd_us": (ready - vdd_90) * 1e6,
        "ready_after_iref_us": (ready - iref_arrives) * 1e6,
    }


def timing(startup_run, link_run, data, png):
    folders = sorted(path for path in (startup_run / "startup").iterdir() if (path / "startup_1us.dat").is_file())
    if not folders:
        raise DataError(f"no startup run with startup_1us.dat under {startup_run / 'startup'}")
    waits = {folder.name: startup_waits(folder) for folder in folders}
    names = list(next(iter(waits.values())))
    data.parent.mkdir(parents=True, exist_ok=True)
    with data.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        for folder, figures in waits.items():
            for name in names:
                writer.writerow([name, folder.replace("_vdd_", " vdd="), f"{figures[name]:.4g}", "us", "schematic"])

    shown = startup_run / "startup" / "tt_vdd_1.71" if (startup_run / "startup" / "tt_vdd_1.71").is_dir() else folders[0]
    ramp_time, (vdd, iref_pin, relative, vtail, vbt) = read_wrdata(shown / "startup_1us.dat", 5)
    link_time, traces = read_wrdata(link_run / "link" / "tt" / "link_timing.dat", 11)
    reset, enable, short, done = traces[:4]
    los = traces[10]
    supply = vdd.max()
    codes = [code_value([logic_level(volts, supply) for volts in bits]) for bits in traces[4:10].T]
    # A code read while its bits switch is drawn as the code before it.
    held = []
    for code in codes:
        held.append(held[-1] if code is None and held else (float("nan") if code is None else code))
    codes = held

    figure, axes = plt.subplots(6, 2, figsize=(9, 7), sharex="col", gridspec_kw={"hspace": 0.15})
    left = [(vdd, "VDD (V)"), (iref_pin, "IREF pin (V)"), (relative, "I_ref / final"),
            (vtail, "vtail (V)"), (vbt, "trim vbt (V)")]
    for (trace, label), panel in zip(left, axes[:5, 0]):
        panel.plot(ramp_time * 1e6, trace, color="tab:blue")
        panel.set_ylabel(label, fontsize=8)
    axes[2, 0].set_ylim(0, 1.2)
    ready = waits[shown.name]["ready_after_vdd_us"] + ramp_time[(vdd >= 0.9 * supply).argmax()] * 1e6
    for panel in axes[:5, 0]:
        panel.axvline(ready, color="tab:red", linewidth=0.8)
    axes[0, 0].set_title(f"Power-up, startup run {shown.name}, 1 us ramp", fontsize=9)
    axes[4, 0].set_xlabel("time (us)")
    axes[4, 0].xaxis.set_tick_params(labelbottom=True)
    axes[5, 0].set_visible(False)

    right = [(reset, "RST_N (V)"), (enable, "CAL_EN (V)"), (short, "CAL_SHORT (V)"), (codes, "code"),
             (done, "CAL_DONE (V)"), (los, "LOS (V)")]
    for (trace, label), panel in zip(right, axes[:, 1]):
        if label == "code":
            panel.step(link_time * 1e6, trace, where="post", color="tab:blue")
            panel.set_ylim(-2, 65)
        else:
            panel.plot(link_time * 1e6, trace, color="tab:blue")
        panel.set_ylabel(label, fontsize=8)
    axes[0, 1].set_title("Calibration and loss of signal, link run at tt", fontsize=9)
    axes[-1, 1].set_xlabel("time (us)")
    axes[-1, 1].set_xlim(0, link_time[-1] * 1e6)
    for panel in axes.flat:
        panel.grid(True, alpha=0.3)
        panel.tick_params(labelsize=7)
    figure.align_ylabels()
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    plt.close(figure)
    return waits


# LOSS OF SIGNAL AGAINST INPUT AMPLITUDE
def read_steps(steps):
    """Bisection tests of one los run folder as [(test, pins_mvpp, los)], and the assert and deassert levels."""
    try:
        handle = steps.open(newline="")
    except OSError as error:
        raise DataError(f"cannot read {steps}: {error.strerror}") from error
    tests, levels = [], {}
    with handle:
        for record in csv.DictReader(handle):
            try:
                amplitude = float(record["pins_mvpp"])
                if record["test"].endswith("_level"):
                    levels[record["test"]] = amplitude
                else:
                    tests.append((record["test"], amplitude, int(record["los"])))
            except (KeyError, TypeError, ValueError):
                raise DataError(f"{steps}: unreadable row {record}") from None
    if not tests or set(levels) != {"assert_level", "deassert_level"}:
        raise DataError(f"{steps} holds no tests or lacks a level")
    return tests, levels["assert_level"], levels["deassert_level"]


def los_transfer(los_run, data, png):
    tests, assert_level, deassert_level = read_steps(los_run / "los" / "tt" / "steps.csv")
    write_csv(data, ["test", "pins_mvpp", "los"], tests + [("assert_level", assert_level, ""),
                                                            ("deassert_level", deassert_level, "")])
    low = min([amplitude for _, amplitude, _ in tests] + [assert_level]) / 1.2
    high = max([amplitude for _, amplitude, _ in tests] + [deassert_level]) * 1.2
    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.semilogx([low, deassert_level, deassert_level, high], [1, 1, 0, 0], color="tab:blue",
                  label=f"rising, deasserts at {deassert_level:.2f} mVpp")
    axes.semilogx([high, assert_level, assert_level, low], [0.02, 0.02, 0.98, 0.98], color="tab:orange",
                  linestyle="--", label=f"falling, asserts at {assert_level:.2f} mVpp")
    for test, colour, marker in (("rising", "tab:blue", "o"), ("falling", "tab:orange", "s")):
        points = [(amplitude, los) for name, amplitude, los in tests if name == test]
        axes.semilogx([amplitude for amplitude, _ in points], [los for _, los in points], marker, color=colour,
                      fillstyle="none", label=f"{test} signal, bisection tests")
    axes.set_yticks([0, 1])
    axes.set_ylim(-0.2, 1.2)
    plain = matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}")
    axes.xaxis.set_major_formatter(plain)
    axes.xaxis.set_minor_formatter(plain)
    axes.set_xlabel("input amplitude at the pins (mVpp)")
    axes.set_ylabel("LOS")
    axes.set_title("LOS against amplitude, PRBS7 at 2.5 Gb/s, tt, los bench, core extracted", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="center left")
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    for name, inputs in (("swing", ["values"]), ("temperature", ["values"]), ("timing", ["startup", "link"]),
                         ("los", ["run"])):
        command = commands.add_parser(name)
        for argument in inputs:
            command.add_argument(argument, type=Path)
        command.add_argument("data", type=Path, help="CSV written under build/")
        command.add_argument("png", type=Path)
    arguments = parser.parse_args()

    try:
        if arguments.command == "swing":
            swing(arguments.values, arguments.data, arguments.png)
        elif arguments.command == "temperature":
            temperature(arguments.values, arguments.data, arguments.png)
        elif arguments.command == "los":
            los_transfer(arguments.run, arguments.data, arguments.png)
        else:
            waits = timing(arguments.startup, arguments.link, arguments.data, arguments.png)
            for folder, figures in waits.items():
                print(folder, ", ".join(f"{name} {value:.3f}" for name, value in figures.items()))
    except DataError as error:
        sys.exit(f"curves: {error}")


if __name__ == "__main__":
    main()
