#!/usr/bin/env python3
"""Run the shortest benches of each block at the crossing corners of benches/crossings.toml and write doc/crossings.md."""
import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/crossings.toml"
RESISTOR_CROSSINGS = "ss_lowres_cold,ss_lowres_hot,ff_highres_cold,ff_highres_hot"
PROCESS_CROSSINGS = "sf_cold,sf_hot,fs_cold,fs_hot"
RUN = re.compile(r"^(\w+) (\w+)((?: \w+=[-\d.e]+)*)(?: mismatch)?: (.*)$")

COLUMNS = {
    "ac": ["gain_db", "bw_ghz", "ch1_peaking_db", "ch2_peaking_db", "pair_source_v"],
    "prbs": ["vin_pins_mvpp", "swing_mvpp", "settled_mvpp", "dj_pp_ps"],
    "cal": ["offset_mv", "final_code", "residual_mv", "cal_time_us"],
    "dac": ["trim_step_mv", "trim_step_supply_pct", "trim_step_drift_pct", "cal_shift_lsb"],
    "ref_loop": ["vsw_mv", "ref_pm_deg", "ref_operating_points"],
    "startup": ["startup_us", "vsw_dc_mv", "taps_dc_mv"],
}


def simulate(bench, corners, jobs, samples=None):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corners, "-j", str(jobs),
               "--out", f"build/signoff/crossings.{bench}"]
    if samples is not None:
        command += ["--samples", str(samples)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    runs, rows = [], []
    for line in result.stdout.splitlines():
        match = RUN.match(line)
        if match and match.group(1) == bench:
            figures = {name: re.sub(r"\(sigma [^)]*\)", "", value) for name, value in
                       (item.split("=", 1) for item in match.group(4).split(", ") if "=" in item)}
            runs.append((match.group(2), match.group(3).strip(), figures))
        elif line.startswith("row "):
            rows.append(line)
    # signoff exits 1 on a missed row as on a failed run. A miss is a result to record;
    # a run with no value, or an exit that no missed row explains, stops the target.
    unmeasured = [row for row in rows if "not measured" in row]
    explained = any(" missed" in row for row in rows)
    if not runs or unmeasured or (result.returncode != 0 and not explained):
        sys.exit(f"crossings: {' '.join(command)} failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return " ".join(command), runs, rows


def limits():
    table = tomllib.loads((ROOT / "signoff/dasla.limits.toml").read_text())
    return {row["figure"]: (row.get("min"), row.get("max")) for row in table["spec"] if not row.get("stretch")}


def misses(bench, figures, bounds):
    out = []
    for name, value in figures.items():
        low, high = bounds.get(f"{bench}.{name}", (None, None))
        try:
            numbers = [float(end) for end in value.split("..")]
        except ValueError:
            continue
        if any((low is not None and number < low) or (high is not None and number > high) for number in numbers):
            out.append(name)
    return out


def table(bench, runs, bounds):
    columns = COLUMNS[bench]
    lines = ["| Corner | Conditions | " + " | ".join(columns) + " | Outside a limit |",
             "|" + "---|" * (len(columns) + 3)]
    for corner, conditions, figures in runs:
        missed = misses(bench, figures, bounds)
        cells = [figures.get(name, "") for name in columns]
        lines.append(f"| {corner} | {conditions} | " + " | ".join(cells) + f" | {', '.join(missed) or 'none'} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", type=int, default=4, help="cores")
    parser.add_argument("--output", type=Path, default=ROOT / "doc/crossings.md")
    args = parser.parse_args()

    bounds = limits()
    sections = []
    # The reference and the trim replica are resistor ratios times a flat voltage, so
    # they meet the crossings of process against resistor corner.
    for bench, corners, samples in (("ac", RESISTOR_CROSSINGS, None), ("prbs", RESISTOR_CROSSINGS, None),
                                    ("cal", PROCESS_CROSSINGS, 2), ("dac", RESISTOR_CROSSINGS, None),
                                    ("ref_loop", RESISTOR_CROSSINGS, None), ("startup", RESISTOR_CROSSINGS, 0)):
        command, runs, rows = simulate(bench, corners, args.j, samples)
        body = table(bench, runs, bounds)
        summary = "\n".join(f"- {row}" for row in rows)
        sections.append(f"## {bench}\n\n`{command}`\n\n{body}\n\n{summary}\n")

    text = ("# Crossings\n\nWritten by `make crossings` (benches/crossings.py) from `signoff sim` runs of the "
            "project's own benches at the corners of benches/crossings.toml, which the locked corners do not hold: "
            "each process against the other resistor corner at -40 and 85 C, and the skewed processes sf and fs "
            "for the calibration with two mismatch draws (signoff runs no fewer). The trim DAC and the reference "
            "run at the resistor crossings, the start-up without mismatch draws. The netlists are those that signoff/dasla.toml "
            "simulates, so the core is extracted where it has a layout. A figure outside a limit of the "
            "specification is named in the last column.\n\n" + "\n".join(sections))
    args.output.write_text(text)
    print(f"crossings: wrote {args.output.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
