#!/usr/bin/env python3
"""Residual offset after calibration of 200 model draws with the calibration logic in d_cosim, at tt."""
import argparse
import csv
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_fit  # noqa: E402
from model_fit import ROOT  # noqa: E402

CONFIG = "signoff/dasla.toml"
CORNER = "tt"
DRAWS = 200
SEED = 20250
LIMIT_MV = 1.5
RAMP_MV = 25.0                      # the pins ramp from -RAMP_MV to +RAMP_MV after the search
RAMP_START = 2.7e-6
RAMP_STOP = 5.2e-6
CODE_AT = 2.6e-6
WORK = ROOT / "build/model_spread"
DOC = ROOT / "doc/model_spread.md"
PLOT = ROOT / "doc/model_spread.png"
TABLE = ROOT / "doc/runs/model_spread/values.csv"


class SpreadError(RuntimeError):
    pass


# SIGNOFF RUNS

def signoff_sim(bench, jobs, samples=None):
    out = f"build/signoff/spread.{bench}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "-j", str(jobs), "--out", out]
    if samples:
        command += ["--samples", str(samples)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SpreadError(f"{' '.join(command)} failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return " ".join(command), ROOT / out


def untrimmed_sigma(out):
    path = out / "spec/values.csv"
    try:
        rows = list(csv.DictReader(path.open()))
    except OSError as error:
        raise SpreadError(f"cannot read {path}: {error.strerror}") from error
    for row in rows:
        if row.get("row") == "offset_untrimmed" and "sigma" in row.get("where", ""):
            if row.get("unit") != "mV":
                raise SpreadError(f"{path}: offset_untrimmed is in {row.get('unit')!r}, not mV")
            return float(row["value"]) * 1e-3, row["where"]
    raise SpreadError(f"{path}: no sigma of offset_untrimmed")


# ONE DRAW

def draw_deck(card, vos):
    parameters = dict(card, vos=vos)
    return f"""DASLA model calibration with the logic in d_cosim, one offset draw
.include {ROOT}/build/hdr/{CORNER}.sp
.include {ROOT}/build/cosim/dasla_logic.sp
{model_fit.model_card(parameters)}
.include {ROOT}/benches/logic_harness.sp

* RESET, ENABLE AND MODEL
vreset reset_source 0 pwl(0 0 250n 0 250.2n {{vdd}})
venable enable_source 0 pwl(0 0 1.06u 0 1.0602u {{vdd}})
nchain inp inn outp outn cal_short code5 code4 code3 code2 code1 code0 {model_fit.MODEL}

* PINS
* Zero during the search, then a slow ramp whose zero crossing at the output
* gives the residual offset at the held code with the short released.
vramp ramp 0 pwl(0 0 {RAMP_START:.6g} 0 {RAMP_START + 1e-9:.6g} {-RAMP_MV * 1e-3:g} {RAMP_STOP:.6g} {RAMP_MV * 1e-3:g})
bpins_p inp 0 v = {{vicm}} + 0.5 * v(ramp)
bpins_n inn 0 v = {{vicm}} - 0.5 * v(ramp)

* CODE
bcode code_value 0 v = 32*(v(code5) > {{vdd/2}}) + 16*(v(code4) > {{vdd/2}}) + 8*(v(code3) > {{vdd/2}})
+ + 4*(v(code2) > {{vdd/2}}) + 2*(v(code1) > {{vdd/2}}) + (v(code0) > {{vdd/2}})

.csparam threshold={{vdd/2}}

.control
pre_osdi {model_fit.OSDI}
{model_fit.CONTROL_START}save cal_en cal_done code_value outp outn ramp
tran 1n {RAMP_STOP:.6g}

* A failed meas keeps the value it had, so every figure starts out of range.
let enable_time = -1
let done_time = -1
let final_code = -1
let null_at = -1
meas tran enable_time when v(cal_en)=threshold rise=1
meas tran done_time when v(cal_done)=threshold rise=1
meas tran final_code find v(code_value) at={CODE_AT:.6g}
let out = v(outp) - v(outn)
meas tran null_at when out=0 cross=last from={RAMP_START + 2e-9:.6g}
if null_at < 0
  echo "no null of the output on the ramp"
  quit 1
end
meas tran null_pins find v(ramp) at=null_at
let cal_time_us = (done_time - enable_time) * 1e6
let residual_mv = -null_pins * 1000
echo "final_code = $&final_code"
echo "cal_time_us = $&cal_time_us"
echo "residual_mv = $&residual_mv"
quit 0
.endc
.end
"""


def run_draw(index, card, vos):
    folder = WORK / f"draw_{index:03d}"
    try:
        figures, _ = model_fit.run_deck(folder, "draw", draw_deck(card, vos))
        code, cal_time, residual = model_fit.needed(figures, ["final_code", "cal_time_us", "residual_mv"],
                                                    folder / "draw.sp")
    except model_fit.SimulationError as error:
        raise SpreadError(f"draw {index}: {error}") from error
    if not 0 < cal_time < 2.0:
        raise SpreadError(f"draw {index}: calibration took {cal_time:g} us")
    if abs(code - round(code)) > 1e-6:
        raise SpreadError(f"draw {index}: code {code:g} is not settled at {CODE_AT * 1e6:g} us")
    return {"draw": index, "vos_mv": vos * 1e3, "code": int(round(code)), "cal_time_us": cal_time,
            "residual_mv": residual}


# DOCUMENT

def run_table(results, path):
    """Per-draw figures in the layout of signoff's values.csv, for the datasheet."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        for result in results:
            where = f"{CORNER} draw {result['draw']}"
            writer.writerow(["residual", where, f"{abs(result['residual_mv']):.6g}", "mV", "model"])
            writer.writerow(["final_code", where, result["code"], "", "model"])
            writer.writerow(["cal_time", where, f"{result['cal_time_us']:.6g}", "us", "model"])


def histogram(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    residuals = np.array([result["residual_mv"] for result in results])
    # Bins reach past the limit and past every draw, so that none falls off the plot.
    reach = max(LIMIT_MV + 0.1, np.abs(residuals).max() + 0.05)
    bins = np.arange(-math.ceil(reach / 0.05), math.ceil(reach / 0.05) + 1) * 0.05
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.hist(residuals, bins=bins, color="tab:blue", edgecolor="white")
    for edge in (-LIMIT_MV, LIMIT_MV):
        axes.axvline(edge, color="tab:red", linewidth=1)
    axes.set_xlabel("residual offset at the final code (mV)")
    axes.set_ylabel("draws")
    axes.set_title(f"generated by benches/model_spread.py: model at tt, {len(results)} draws", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def document(results, sigma, sigma_where, commands, card_path, card):
    residuals = np.array([result["residual_mv"] for result in results])
    codes = np.array([result["code"] for result in results])
    times = np.array([result["cal_time_us"] for result in results])
    magnitude = np.abs(residuals)
    flagged = [result for result in results
               if abs(result["residual_mv"]) > LIMIT_MV or result["code"] in (0, 63)]
    lsb_mv = card["lsb"] * 1e3
    slope = 2 * RAMP_MV / ((RAMP_STOP - RAMP_START) * 1e6)
    lag = slope * 1e6 * (1 / card["fp1"] + 1 / card["fp2"]) / (2 * math.pi)

    lines = [
        "# Residual offset of the model after calibration",
        "",
        "<!-- generated by benches/model_spread.py (make model-spread); do not edit -->",
        "",
        f"The Verilog-A model of the chain is calibrated {len(results)} times at tt by the calibration logic "
        "(RTL through d_cosim under Verilator, with the kit's standard cells as its output buffers), each "
        "time with its own "
        "input-referred offset. A behavioural comparator in the testbench reads the model's differential "
        "output while latch_clk is high and holds its decision otherwise. After cal_done the short is "
        f"released and the pins ramp from -{RAMP_MV:g} to +{RAMP_MV:g} mV. The input at which the output "
        "crosses zero, with its sign reversed, is the residual offset at the final code. The ramp "
        f"({slope:g} mV/us) lags the model's two poles by {lag:.4f} mV, which is why the greatest "
        "residual can read just over half an LSB.",
        "",
        f"The offsets are drawn from a normal distribution with a fixed seed ({SEED}) and the untrimmed sigma "
        f"that the dc_offset bench measured at tt, {sigma * 1e3:.3f} mV ({sigma_where}, transistors with the "
        "core extracted and the other blocks as schematics). The model's parameters come from the model "
        "bench at tt, fitted from the leaf blocks with the core extracted.",
        "",
        "## Runs",
        "",
        "```",
        *commands,
        "```",
        "",
        f"Model card (`{card_path.relative_to(ROOT)}`):",
        "",
        "```",
        model_fit.model_card(card).strip(),
        "```",
        "",
        "## Distribution",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Draws | {len(results)} |",
        f"| Untrimmed offset, sigma of the draws | {np.std([r['vos_mv'] for r in results], ddof=1):.3f} mV |",
        f"| Trim step (model lsb) | {lsb_mv:.4f} mV |",
        f"| Residual, mean | {residuals.mean():+.4f} mV |",
        f"| Residual, sigma | {residuals.std(ddof=1):.4f} mV |",
        f"| Residual, least and greatest | {residuals.min():+.4f} to {residuals.max():+.4f} mV |",
        f"| Residual magnitude, 50th, 90th and 99th percentile | {np.percentile(magnitude, 50):.4f}, "
        f"{np.percentile(magnitude, 90):.4f}, {np.percentile(magnitude, 99):.4f} mV |",
        f"| Residual magnitude, greatest | {magnitude.max():.4f} mV ({magnitude.max() / lsb_mv:.3f} LSB) |",
        f"| Draws over {LIMIT_MV:g} mV | {sum(magnitude > LIMIT_MV)} |",
        f"| Final code, least and greatest | {codes.min()} to {codes.max()} |",
        f"| Draws on an end code (0 or 63) | {sum((codes == 0) | (codes == 63))} |",
        f"| Calibration time, greatest | {times.max():.3f} us |",
        "",
        "![Residual offset of 200 model draws](model_spread.png)",
        "",
        f"## Draws over {LIMIT_MV:g} mV or on an end code",
        "",
    ]
    if flagged:
        lines += ["| Draw | Offset | Final code | Residual |", "|---|---|---|---|"]
        lines += [f"| {r['draw']} | {r['vos_mv']:+.3f} mV | {r['code']} | {r['residual_mv']:+.4f} mV |"
                  for r in flagged]
    else:
        lines.append(f"No draw is over {LIMIT_MV:g} mV and no draw ends on an end code.")
    lines.append("")
    DOC.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=2, help="simulations at a time")
    args = parser.parse_args()

    commands = []
    command, out = signoff_sim("dc_offset", args.jobs, samples=20)
    commands.append(command)
    sigma, sigma_where = untrimmed_sigma(out)
    command, out = signoff_sim("model", 1)
    commands.append(command)
    card_path = out / f"spec/model/{CORNER}/model_card.sp"
    card = model_fit.read_card(card_path)
    if not model_fit.OSDI.exists() or not (ROOT / "build/cosim/dasla_cal_cosim.so").exists():
        raise SpreadError("the model or the cosim library is not built; run `make all`")

    offsets = np.random.default_rng(SEED).normal(0.0, sigma, DRAWS)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda item: run_draw(item[0], card, item[1]), enumerate(offsets)))
    commands.append(f"python3 benches/model_spread.py -j {args.jobs}  "
                    f"({DRAWS} ngspice runs in {WORK.relative_to(ROOT)})")

    document(results, sigma, sigma_where, commands, card_path, card)
    histogram(results, PLOT)
    run_table(results, TABLE)
    worst = max(results, key=lambda result: abs(result["residual_mv"]))
    print(f"untrimmed_sigma_mv = {sigma * 1e3:.4f}")
    print(f"worst_residual_mv = {worst['residual_mv']:.4f} (draw {worst['draw']})")
    print(f"written: {DOC.relative_to(ROOT)}, {PLOT.relative_to(ROOT)}, {TABLE.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except (SpreadError, model_fit.SimulationError, model_fit.DataError, ValueError) as error:
        sys.exit(f"model_spread: {error}")
