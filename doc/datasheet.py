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
    "los": "make datasheet-los, signoff sim of the los, los_cid and link benches, every corner and draw, "
           "the core extracted",
}

# Runs of the pin and interface figures, the curves and the timing diagram. The
# pin rows are read from the extracted run where it holds them.
OPTIONAL_RUNS = {
    "pins": "make datasheet-pins, signoff sim of the pins, logic_pins and power benches at every corner, "
            "the core extracted",
    "curve_swing": "make curve-swing, signoff sim of the prbs bench over the input amplitude, the core extracted",
    "curve_temperature": "make curve-temperature, signoff sim of the ac bench from -40 to 85 C at tt, "
                         "the core extracted",
    "timing": "make timing, waits read from the startup bench's 1 us ramp at every corner and supply end",
    "curve_los": "make curve-los, signoff sim of the los bench at tt, the core extracted",
}
INTERFACE_BENCHES = ("pins", "logic_pins")
INTERFACE_ROWS = ("power_corners",)
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

SOURCES = {
    "model": "model",
    "model_eye": "model",
    "logic.failures": "RTL around the model (d_cosim)",
    "logic.unknown_outputs": "RTL and gate netlist (Icarus)",
    "flow": "routed logic (OpenROAD)",
    "core_ac": "extraction (core alone)",
    "los": "detector at mid, gain to mid with the core extracted",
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
    if bench in ("los", "los_cid") or spec["figure"].startswith("link.los_"):
        return "los"
    return bench if bench in ("logic", "flow") else "extracted"


def is_interface(spec):
    return spec["figure"].split(".")[0] in INTERFACE_BENCHES or spec["name"] in INTERFACE_ROWS


def unmeasured(run):
    """Rows, by their about text, that signoff's table.md of a run marks as not measured."""
    path = ROOT / "doc/runs" / run / "table.md"
    if not path.is_file():
        return set()
    rows = set()
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) > 2 and cells[-1].startswith("not measured"):
            rows.add(cells[0])
    return rows


def spec_table(specs, runs):
    lines = [
        "| Row | Limit | Min | Typ | Max | Unit | Status | Run | Source |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for spec in specs:
        if is_interface(spec):
            continue
        run = run_of(spec)
        values = runs[run].get(spec["name"])
        about = spec.get("about", spec["name"])
        # A row that signoff itself reports as not measured, because some of its runs failed, is listed as such.
        if not values and about in unmeasured(run):
            lines.append(f"| {about} | {limit_text(spec)} | | | | {spec.get('unit', '')} | not measured | {run} "
                         f"| {source_of(spec)} |")
            continue
        if not values:
            fail(f"row {spec['name']} has no value in doc/runs/{run}/values.csv")
        low, typical, high = spread(values)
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


# PINS, INTERFACE AND TIMING
def interface_values(runs, name):
    """Values of an interface row and the run that holds them, the extracted run first."""
    for run in ("extracted", "pins"):
        if runs.get(run, {}).get(name):
            return runs[run][name], run
    return None, None


def by_corner(values):
    corners = {}
    for where, value in values:
        corners.setdefault(corner_of(where), []).append(value)
    return corners


def range_text(values, digits=3):
    low, high = min(values), max(values)
    if f"{low:.{digits}g}" == f"{high:.{digits}g}":
        return f"{low:.{digits}g}"
    return f"{low:.{digits}g} to {high:.{digits}g}"


def level(runs, name, unit, digits=3):
    values, _ = interface_values(runs, name)
    if values is None:
        return "(not in the runs)"
    return f"{range_text([value for _, value in values], digits)} {unit}"


def pins_table(runs):
    common_mode = level(runs, "out_common_mode", "V")
    iref = level(runs, "iref_voltage", "V")
    clock = level(runs, "clk_threshold", "V")
    control = level(runs, "control_threshold", "V")
    rows = [
        ("VDD, VSS", "supply", "1.71 to 1.89 V", "supply and ground"),
        ("INP, INN", "input", "differential, DC-coupled, common mode 1.1 to 1.3 V, 10 to 500 mVpp",
         "data from the TIA, 50 ohm to a decoupled centre on each side"),
        ("OUTP, OUTN", "output", f"CML, common mode {common_mode}, 300 to 500 mVpp differential into 50 fF a side",
         "limited data to the CDR"),
        ("IREF", "input, current into the pin", f"100 uA sunk by a diode-connected NMOS, pin at {iref}",
         "bias reference"),
        ("CLK", "input", f"CMOS 1.8 V, threshold {clock}", "10 MHz calibration clock"),
        ("RST_N", "input", f"CMOS 1.8 V, threshold {control}",
         "asynchronous reset, active low: code 32, CAL_SHORT low, CAL_DONE low"),
        ("CAL_EN", "input", f"CMOS 1.8 V, threshold {control}", "a rising edge starts a calibration"),
        ("CAL_DONE", "output", "CMOS 1.8 V, drive in the table below", "high once the code is held and the input released"),
        ("LOS", "output", "CMOS 1.8 V", "loss of signal, high when the input signal is lost"),
    ]
    lines = ["| Pin | Direction | Level | Function |", "|---|---|---|---|"]
    lines += [f"| {pin} | {direction} | {text} | {function} |" for pin, direction, text, function in rows]
    return "\n".join(lines)


INTERFACE = (
    ("out_common_mode", "Output common mode, inputs balanced", "V"),
    ("out_impedance", "Differential output impedance, 1 MHz", "ohm"),
    ("rise_10mv", "Output rise time, 20 to 80%, 50 fF a side, 10 mVpp in", "ps"),
    ("fall_10mv", "Output fall time, 20 to 80%, 50 fF a side, 10 mVpp in", "ps"),
    ("rise_500mv", "Output rise time, 20 to 80%, 50 fF a side, 500 mVpp in", "ps"),
    ("fall_500mv", "Output fall time, 20 to 80%, 50 fF a side, 500 mVpp in", "ps"),
    ("in_resistance", "Differential input resistance, 1 MHz", "ohm"),
    ("in_resistance_cal", "The same while CAL_SHORT is high", "ohm"),
    ("in_capacitance", "Differential input capacitance, INP to INN, 1.25 GHz", "fF"),
    ("iref_voltage", "IREF pin voltage at 100 uA", "V"),
    ("iref_resistance", "IREF incremental resistance, 90 to 110 uA", "ohm"),
    ("clk_threshold", "CLK threshold, clkbuf_8 of the routed logic", "V"),
    ("control_threshold", "RST_N and CAL_EN threshold, clkdlybuf4s15_1 of the routed logic", "V"),
    ("done_ioh", "CAL_DONE high (buf_2), current out at VDD - 0.2 V", "mA"),
    ("done_iol", "CAL_DONE low (buf_2), current in at 0.2 V", "mA"),
    ("done_roh", "CAL_DONE high (buf_2), output resistance at the rail", "ohm"),
    ("done_rol", "CAL_DONE low (buf_2), output resistance at the rail", "ohm"),
    ("routed_done_ioh", "CAL_DONE high (routed clkdlybuf4s15_1), current out at VDD - 0.2 V", "mA"),
    ("routed_done_iol", "CAL_DONE low (routed clkdlybuf4s15_1), current in at 0.2 V", "mA"),
    ("routed_done_roh", "CAL_DONE high (routed clkdlybuf4s15_1), output resistance at the rail", "ohm"),
    ("routed_done_rol", "CAL_DONE low (routed clkdlybuf4s15_1), output resistance at the rail", "ohm"),
)


def interface_table(runs):
    lines = ["| Figure | Unit | " + " | ".join(CORNERS) + " | Run |", "|---|---|" + "---|" * len(CORNERS) + "---|"]
    missing = []
    for name, about, unit in INTERFACE:
        values, run = interface_values(runs, name)
        if values is None:
            missing.append(name)
            continue
        corners = by_corner(values)
        cells = [number(statistics.median(corners[corner])) if corner in corners else "" for corner in CORNERS]
        lines.append(f"| {about} | {unit} | " + " | ".join(cells) + f" | {run} |")
    if missing:
        lines.append("")
        lines.append(f"No run in doc/runs holds {', '.join(missing)}. `make datasheet-pins` runs them.")
    iref, _ = interface_values(runs, "iref_voltage")
    if iref:
        supplies = corner_supplies()
        room = min(supplies[corner_of(where)] - value for where, value in iref)
        lines.append("")
        lines.append("IREF is the gate and drain of a diode-connected NMOS in dasla_bias, so the external source must "
                     f"hold 100 uA with the pin at up to {number(max(value for _, value in iref))} V, which leaves "
                     f"{number(room)} V between VDD and the pin at the corners. The current into the pin sets every "
                     "tail current in proportion.")
    return "\n".join(lines)


def corner_supplies():
    with (ROOT / "signoff/dasla.limits.toml").open("rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    return {corner["name"]: corner["vdd"] for corner in corners}


def power_table(runs):
    values, run = interface_values(runs, "power_corners")
    typical = runs["extracted"].get("power")
    if values is None:
        return "No run in doc/runs holds the power at every corner. `make datasheet-pins` runs it."
    lines = ["| Corner | Temperature | At 1.71 V | At 1.8 V | At 1.89 V | Run |", "|---|---|---|---|---|---|"]
    temperatures = {"tt": "27 C", "ss_cold": "-40 C", "ss_hot": "85 C", "ff_cold": "-40 C", "ff_hot": "85 C"}
    supplies = {}
    for where, value in values:
        supplies.setdefault(corner_of(where), {})[where.split("vdd=")[-1].split()[0]] = value
    for corner in CORNERS:
        at = supplies.get(corner, {})
        nominal = number(typical[0][1]) if corner == "tt" and typical else ""
        lines.append(f"| {corner} | {temperatures[corner]} | {number(at.get('1.71'))} | {nominal} "
                     f"| {number(at.get('1.89'))} | {run}{', extracted' if nominal else ''} |")
    return "\n".join(lines) + "\n\nPower is in mW, idle data path with the latch clock stopped."


def timing_table(runs):
    waits = runs.get("timing")
    cal_time = [value for _, value in runs["extracted"].get("cal_time", [])]
    if not waits:
        return "No run in doc/runs holds the waits after power-up. `make timing` runs them."

    def worst(name):
        found = [value for _, value in waits.get(name, [])]
        if not found:
            fail(f"row {name} has no value in doc/runs/timing/values.csv")
        return max(found), len(found)

    reference, count = worst("reference_us")
    loops, _ = worst("loops_us")
    after_vdd, _ = worst("ready_after_vdd_us")
    after_iref, _ = worst("ready_after_iref_us")
    lines = [
        "| Event | Time | Run |",
        "|---|---|---|",
        f"| VDD at 90% to I_ref within 1% of its final value, longest of {count} runs | {reference:.2f} us | timing |",
        f"| VDD at 90% to vtail and the trim DAC's vbt within 1 mV | {loops:.2f} us | timing |",
        f"| VDD at 90% to all of them settled, with IREF applied 0.5 us after the ramp | {after_vdd:.2f} us | timing |",
        f"| IREF at 100 uA to all of them settled | {after_iref:.2f} us | timing |",
    ]
    for row, event in (("ref_startup", "VDD at 90% to I_ref within 1%, longest of the 100 ns, 1 us and 100 us ramps"),
                       ("ref_start_from_off", "Release from the zero-current state to I_ref within 1%, supply steady")):
        found = runs["extracted"].get(row)
        if not found:
            fail(f"row {row} has no value in doc/runs/extracted/values.csv")
        where, value = max(found, key=lambda item: item[1])
        lines.append(f"| {event}, every corner and supply end | {value:.2f} us ({where}) | extracted |")
    if cal_time:
        lines.append(f"| CAL_EN rising to CAL_DONE rising, 10 MHz CLK | {range_text(cal_time)} us | extracted |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()

    runs = {run: read_values(run) for run in RUNS}
    runs.update({run: read_values(run) for run in OPTIONAL_RUNS if (ROOT / "doc/runs" / run / "values.csv").is_file()})
    specs = read_specs()
    template = (ROOT / "doc/datasheet.in.md").read_text()
    text = template.format(
        runs="\n".join(f"- **{run}**: {about}." for run, about in {**RUNS, **OPTIONAL_RUNS}.items() if run in runs),
        specification=spec_table(specs, runs),
        schematic=schematic_table(runs),
        summary=summary_table(runs),
        pins=pins_table(runs),
        interface=interface_table(runs),
        power=power_table(runs),
        timing=timing_table(runs),
    )
    arguments.output.write_text(text)


if __name__ == "__main__":
    main()
