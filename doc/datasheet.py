#!/usr/bin/env python3
"""Write doc/datasheet.md from the committed run tables in doc/runs/."""
import argparse
import csv
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# RUNS
# Each folder of doc/runs holds signoff's spec/values.csv of one run, copied by
# `make datasheet-runs`, which names the command in doc/runs/README.md.
RUNS = {
    "extracted": "signoff sim of every bench and corner, the core extracted (capacitance only), the other leaves schematic",
    "schematic": "signoff sim --schematic of ac and prbs, every leaf schematic, the core without wire loads",
    "core": "signoff run of signoff/dasla_core.toml, the drawn core alone",
    "logic": "signoff sim of the logic bench, the RTL around the model and the Icarus reset test, no transistor corner",
    "flow": "signoff sim of the flow bench, the stock OpenROAD flow at its own slow and fast corners",
    "model_spread": "make model-spread, 200 offsets through the model and the logic at tt",
}

SOURCES = {
    "model": "model",
    "model_eye": "model",
    "logic.failures": "RTL around the model (d_cosim)",
    "logic.unknown_outputs": "RTL and gate netlist (Icarus)",
    "flow": "routed logic (OpenROAD)",
    "core_ac": "extraction (core alone)",
    "dasla_core": "layout",
}


def fail(message):
    sys.exit(f"datasheet: {message}")


def read_values(run):
    path = ROOT / "doc/runs" / run / "values.csv"
    if not path.is_file():
        fail(f"missing {path.relative_to(ROOT)}")
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            fail(f"{path.relative_to(ROOT)} has no row, where and value columns")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError:
                fail(f"{path.relative_to(ROOT)}: unreadable value {record['value']!r}")
            rows.setdefault(record["row"], []).append((record["where"], value))
    return rows


def read_specs():
    specs = []
    for name in ("signoff/dasla.limits.toml", "signoff/dasla.toml", "signoff/dasla_core.toml"):
        with (ROOT / name).open("rb") as handle:
            config = tomllib.load(handle)
        for spec in config.get("spec", []):
            specs.append(dict(spec, config=name))
    return specs


def number(value):
    if value is None:
        return ""
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def span(values, unit):
    low, high = number(min(values)), number(max(values))
    return f"{low} {unit}" if low == high else f"{low} to {high} {unit}"


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"{number(low)} min"
    if high is not None:
        return f"{number(high)} max"
    return "no limit"


def corner_of(where):
    return where.replace(",", " ").split()[0]


def spread(values):
    numbers = [value for _, value in values]
    typical = [value for where, value in values if corner_of(where) == "tt"]
    return min(numbers), statistics.median(typical) if typical else None, max(numbers)


def status(spec, low, high):
    if spec.get("stretch") and spec.get("min") is None and spec.get("max") is None:
        return "measured"
    met = (spec.get("min") is None or low >= spec["min"]) and (spec.get("max") is None or high <= spec["max"])
    word = "met" if met else "missed"
    return f"{word} (stretch)" if spec.get("stretch") else word


def source_of(spec):
    figure = spec["figure"]
    for key in (figure, figure.split(".")[0]):
        if key in SOURCES:
            return SOURCES[key]
    return "transistors, core extracted"


def run_of(spec):
    if spec["config"] == "signoff/dasla_core.toml":
        return "core"
    bench = spec["figure"].split(".")[0]
    return bench if bench in ("logic", "flow") else "extracted"


def spec_table(specs, runs):
    lines = [
        "| Row | Limit | Min | Typ | Max | Unit | Status | Run | Source |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for spec in specs:
        run = run_of(spec)
        values = runs[run].get(spec["name"])
        if not values:
            fail(f"row {spec['name']} has no value in doc/runs/{run}/values.csv")
        low, typical, high = spread(values)
        about = spec.get("about", spec["name"])
        lines.append(
            f"| {about} | {limit_text(spec)} | {number(low)} | {number(typical)} | {number(high)} "
            f"| {spec.get('unit', '')} | {status(spec, low, high)} | {run} | {source_of(spec)} |"
        )
    return "\n".join(lines)


def schematic_table(runs):
    lines = [
        "| Figure | Unit | Schematic, min | Extracted core, min | Schematic, max | Extracted core, max |",
        "|---|---|---|---|---|---|",
    ]
    for row, label, unit in (("gain", "Small-signal gain", "dB"), ("bandwidth", "-3 dB bandwidth", "GHz"),
                             ("swing", "Output swing", "mVpp")):
        schematic = [value for _, value in runs["schematic"].get(row, [])]
        extracted = [value for _, value in runs["extracted"].get(row, [])]
        if not schematic or not extracted:
            fail(f"row {row} is missing from the schematic or the extracted run")
        lines.append(f"| {label} | {unit} | {number(min(schematic))} | {number(min(extracted))} "
                     f"| {number(max(schematic))} | {number(max(extracted))} |")
    return "\n".join(lines)


def summary_table(runs):
    def values(run, row):
        found = [value for _, value in runs[run].get(row, [])]
        if not found:
            fail(f"row {row} has no value in doc/runs/{run}/values.csv")
        return found

    area = values("core", "core_area")[0]
    sigma = values("extracted", "offset_untrimmed")
    residual = values("extracted", "offset_trimmed")
    model_residual = values("model_spread", "residual")
    model_codes = values("model_spread", "final_code")
    cal_time = values("extracted", "cal_time")
    power = values("extracted", "power")
    noise = values("extracted", "noise")
    over = sum(1 for value in model_residual if value > 1.5)
    ends = sum(1 for code in model_codes if code in (0, 63))
    return "\n".join([
        "| Figure | Value | Run | Source |",
        "|---|---|---|---|",
        f"| Area of the drawn core | {area:.0f} um2 | core | layout |",
        f"| Untrimmed input-referred offset, sigma of 20 draws a corner | {span(sigma, 'mV')} "
        f"| extracted | transistors, core extracted |",
        f"| Residual offset after calibration, {len(residual)} draws (20 a corner) | mean magnitude "
        f"{number(statistics.mean(residual))} mV, largest {number(max(residual))} mV | extracted "
        f"| transistors with the logic, core extracted |",
        f"| Residual offset after calibration, {len(model_residual)} draws at tt | mean magnitude "
        f"{number(statistics.mean(model_residual))} mV, largest {number(max(model_residual))} mV, "
        f"{over} over 1.5 mV, {ends} on an end code | model_spread | model with the logic |",
        f"| Calibration time after enable | {span(cal_time, 'us')} | extracted "
        f"| transistors with the logic, core extracted |",
        f"| Supply power, tt | {number(power[0])} mW | extracted | transistors, core extracted |",
        f"| Input-referred noise to 2 GHz, tt, estimated from .noise | {number(noise[0])} uVrms | extracted "
        f"| transistors, core extracted |",
    ])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()

    runs = {run: read_values(run) for run in RUNS}
    specs = read_specs()
    template = (ROOT / "doc/datasheet.in.md").read_text()
    text = template.format(
        runs="\n".join(f"- **{run}**: {about}." for run, about in RUNS.items()),
        specification=spec_table(specs, runs),
        schematic=schematic_table(runs),
        summary=summary_table(runs),
    )
    arguments.output.write_text(text)


if __name__ == "__main__":
    main()
