#!/usr/bin/env python3
"""Per-stage gain, bandwidth and current of the gain path for the 5 Gb/s study."""
import argparse
import math
import os
import re
import sys
import tomllib
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import corner_header  # noqa: E402
from model_fit import ROOT, SimulationError, driven_deck, read_response, run_deck, write_response  # noqa: E402
from dasla_meas.response import bandwidth, gain_at  # noqa: E402

REFERENCE = 1e7
SWEEP = "dec 50 1e6 30e9"
STAGES = ("input", "ch1", "ch2", "driver")

# Supply and input common mode at each corner: ss_hot and ff_hot at the chain's least bandwidth and least gain.
POINTS = {
    "ss_hot": {"vdd": 1.71, "vicm": 1.1},
    "ff_hot": {"vdd": 1.71, "vicm": 1.3},
    "tt": {"vdd": 1.8, "vicm": 1.2},
    "ss_cold": {"vdd": 1.71, "vicm": 1.1},
    "ff_cold": {"vdd": 1.71, "vicm": 1.3},
}

# res_high_po_5p73 by its length, fitted to the loads in the netlists (400 ohm at 5.72 um, 525 at 7.9, 751 at 11.85).
HEAD_OHM = 72.0
OHM_PER_UM = 57.3

# Each switched branch is poly in series with a pfet that carries switch_share of the branch at ss_hot.
# With switch_share None the 5 Gb/s values are drawn straight to vdd, and there is no 2.5 Gb/s mode.
# neutral is the capacitor in fF from each core pair's gate to the drain of its other side.

# pfet_01v8, L 0.15 um, fully on from a 1.71 V gate drive at ss_hot (plain ngspice, W 10 um).
SWITCH_OHM_UM = 4400.0

Stage = namedtuple("Stage", "load current")                          # conductance and tail factors in the 5 Gb/s mode
Config = namedtuple("Config", "name input core switch_share about neutral", defaults=(0,))


CONFIGS = {config.name: config for config in [
    Config("built", Stage(1, 1), Stage(1, 1), None, "as built"),
    Config("built_neutral10", Stage(1, 1), Stage(1, 1), None, "10 fF crossed on every core pair", 10),
    Config("built_neutral15", Stage(1, 1), Stage(1, 1), None, "15 fF crossed on every core pair", 15),
    Config("built_neutral20", Stage(1, 1), Stage(1, 1), None, "20 fF crossed on every core pair", 20),
    Config("loads_1p5", Stage(1.5, 1), Stage(1.5, 1), None, "loads 1/1.5, same tails"),
    Config("scaled_1p5", Stage(1.5, 1.5), Stage(1.5, 1.5), None, "loads 1/1.5, tails 1.5x"),
    Config("scaled_1p75", Stage(1.75, 1.75), Stage(1.75, 1.75), None, "loads 1/1.75, tails 1.75x"),
    Config("scaled_2", Stage(2, 2), Stage(2, 2), None, "loads 1/2, tails 2x"),
    Config("switched_1p75_s15", Stage(1.75, 1.75), Stage(1.75, 1.75), 0.15, "scaled_1p75 by switches of 15%"),
    Config("switched_1p75_s40", Stage(1.75, 1.75), Stage(1.75, 1.75), 0.40, "scaled_1p75 by switches of 40%"),
    Config("switched_1p5_s40_neutral15", Stage(1.5, 1.5), Stage(1.5, 1.5), 0.40,
           "scaled_1p5 by switches of 40%, 15 fF crossed", 15),
    Config("switched_1p75_s40_neutral15", Stage(1.75, 1.75), Stage(1.75, 1.75), 0.40,
           "scaled_1p75 by switches of 40%, 15 fF crossed", 15),
]}


# NETLISTS

def joined(path):
    return re.sub(r"\n\+", " ", (ROOT / path).read_text())


def subckt(text, cell):
    match = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not match:
        raise SimulationError(f"no .subckt {cell}")
    return match.group(0)


def segments(ohms):
    """res_high_po_5p73 segments in parallel for a resistance: count and length."""
    count = max(1, math.ceil(400.0 / ohms))
    return count, (count * ohms - HEAD_OHM) / OHM_PER_UM


class Branches:
    """Added load branches of one cell, each switched to vdd by a pfet or tied straight to it."""

    def __init__(self, prefix, share):
        self.prefix, self.share, self.lines, self.count = prefix, share, [], 0

    def name(self):
        self.count += 1
        return f"{self.prefix}{self.count}"

    def resistor(self, a, b, ohms):
        count, length = segments(ohms)
        for _ in range(count):
            self.lines.append(f"XR{self.name()} {a} {b} vss sky130_fd_pr__res_high_po_5p73 L={length:.3f} mult=1 m=1")

    def switch(self, drain, source, ohms):
        width = SWITCH_OHM_UM / ohms
        fingers = max(1, round(width / 5))
        finger = width / fingers
        self.lines.append(
            f"XS{self.name()} {drain} rate_b {source} vdd sky130_fd_pr__pfet_01v8 L=0.15 W={width:.3f} nf={fingers} "
            f"ad={math.ceil(fingers / 2) * finger * 0.29:.4f} as={math.ceil((fingers + 1) / 2) * finger * 0.29:.4f} "
            f"pd={2 * math.ceil(fingers / 2) * (finger + 0.29):.4f} ps={2 * math.ceil((fingers + 1) / 2) * (finger + 0.29):.4f} "
            f"nrd={0.29 / width:.5f} nrs={0.29 / width:.5f} sa=0 sb=0 sd=0 mult=1 m=1")

    def to_supply(self, node, ohms):
        """A branch from node to vdd, so that node sees ohms more in parallel in the 5 Gb/s mode."""
        if self.share is None:
            self.resistor(node, "vdd", ohms)
            return
        top = f"{self.prefix}t{self.count + 1}"
        self.resistor(node, top, ohms * (1 - self.share))
        self.switch(top, "vdd", ohms * self.share)

    def across(self, a, b, ohms):
        """A branch between a and b, the switch in its middle."""
        if self.share is None:
            self.resistor(a, b, ohms)
            return
        left, right = f"{self.prefix}l{self.count + 1}", f"{self.prefix}r{self.count + 1}"
        self.resistor(a, left, ohms * (1 - self.share) / 2)
        self.switch(left, right, ohms * self.share)
        self.resistor(right, b, ohms * (1 - self.share) / 2)


def added(ohms, factor):
    """Resistance to put in parallel with ohms so that the pair conducts factor times as much."""
    return ohms / (factor - 1)


def input_cell(stage, share):
    text = subckt(joined("build/netlist/dasla_input.spice"), "dasla_input")
    text = text.replace(".subckt dasla_input vdd vss inp inn cal_short vbn outp outn",
                        ".subckt dasla_input_rate vdd vss inp inn cal_short vbn outp outn rate_b tailgate")
    text = re.sub(r"^XMT src ", "XMT tail ", text, flags=re.M)
    branches = Branches("in", share)
    if stage.load > 1:
        for node in ("outp", "outn"):
            branches.to_supply(node, added(200.0, stage.load))
    extra = round(110 * (stage.current - 1))
    lines = ["vsense src tail 0"]
    if extra:
        lines.append(f"XMTX tail tailgate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W={2 * extra} nf={extra} "
                     f"ad={math.ceil(extra / 2) * 0.58:.3f} as={math.ceil((extra + 1) / 2) * 0.58:.3f} "
                     f"pd={2 * math.ceil(extra / 2) * 2.29:.3f} ps={2 * math.ceil((extra + 1) / 2) * 2.29:.3f} "
                     "nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1")
    body = "\n".join(lines + branches.lines)
    return re.sub(r"^\.ends", body + "\n.ends", text, flags=re.M)


# Nodes of the drawn core: each stage's first-pair drains, its output and its feedback ends.
CORE_STAGES = {
    "ch1": {"x": ("xch1_xp", "xch1_xn"), "out": ("midp", "midn"), "feedback": (("xch1_xn", "midp"), ("xch1_xp", "midn"))},
    "ch2": {"x": ("xch2_xp", "xch2_xn"), "out": ("outp", "outn"), "feedback": (("xch2_xn", "outp"), ("xch2_xp", "outn"))},
}


# Each pair's gate, and the drain of its other side, for cross-coupled capacitors.
CROSSED = (("inp", "xch1_xp"), ("inn", "xch1_xn"), ("xch1_xn", "midn"), ("xch1_xp", "midp"),
           ("midp", "xch2_xp"), ("midn", "xch2_xn"), ("xch2_xn", "outn"), ("xch2_xp", "outp"))


def core_cell(stage, share, neutral=0):
    text = subckt(joined("build/merged/dasla_core.spice"), "dasla_core")
    text = text.replace(".subckt dasla_core vdd vss vbn inp inn outp outn midp midn",
                        ".subckt dasla_core_rate vdd vss vbn inp inn outp outn midp midn rate_b tailgate")
    lines = []

    # TAILS
    # Each tail's drain is moved behind a sense source, and its added fingers sit beside it.
    tail = re.compile(r"^(XM\d+) (ch[12]_s[12]) vbn vss vss (sky130_fd_pr__nfet_01v8 .*) m=(\d+) mult=\d+$", re.M)
    found = tail.findall(text)
    if len(found) != 4:
        raise SimulationError(f"expected four tails in the drawn core, found {len(found)}")
    for name, node, model, count in found:
        lines.append(f"vsense_{node} {node} {node}_t 0")
        extra = round(int(count) * (stage.current - 1))
        if extra:
            lines.append(f"{name}x {node}_t tailgate vss vss {model} m={extra} mult={extra}")
    text = tail.sub(lambda m: f"{m.group(1)} {m.group(2)}_t vbn vss vss {m.group(3)} m={m.group(4)} mult={m.group(4)}", text)

    # LOADS AND FEEDBACK
    branches = Branches("rt", share)
    if stage.load > 1:
        for nodes in CORE_STAGES.values():
            for node in nodes["x"]:
                branches.to_supply(node, added(525.0, stage.load))
            for node in nodes["out"]:
                branches.to_supply(node, added(400.0, stage.load))
            for a, b in nodes["feedback"]:
                branches.across(a, b, added(1500.0, stage.load))
    for index, (gate, drain) in enumerate(CROSSED):
        if neutral:
            lines.append(f"cneutral{index} {gate} {drain} {neutral}f")
    body = "\n".join(lines + branches.lines)
    return re.sub(r"^\.ends.*$", body + "\n.ends dasla_core_rate", text, flags=re.M)


def cells(config):
    texts = [subckt(joined(f"build/netlist/{cell}.spice"), cell)
             for cell in ("dasla_bias", "dasla_ref", "dasla_dac", "dasla_swing", "dasla_latch", "dasla_los")]
    texts.append(subckt(joined("build/merged/dasla_driver.spice"), "dasla_driver"))
    texts.append(input_cell(config.input, config.switch_share))
    texts.append(core_cell(config.core, config.switch_share, config.neutral))
    return "\n\n".join(texts) + "\n"


def top(mode):
    """The analog top with the rate cells, RATE high (5 Gb/s) or low, and a sense source on each block's supply."""
    rate_b, tailgate = ("VSS", "vbn") if mode == "5g" else ("VDD", "VSS")
    text = (ROOT / "spice/dasla.sp").read_text()
    text = text.replace("x1p x1n dasla_input", f"x1p x1n {rate_b} {tailgate} dasla_input_rate")
    text = text.replace("xinput VDD ", "xinput vdd_input ")
    text = text.replace("midp midn dasla_core", f"midp midn {rate_b} {tailgate} dasla_core_rate")
    text = text.replace("xdriver VDD ", "xdriver vdd_driver ")
    sense = "vsense_input VDD vdd_input 0\nvsense_driver VDD vdd_driver 0\n"
    return text.replace(".ends dasla", sense + ".ends dasla")


# DECKS

def header(corner):
    limits = tomllib.loads((ROOT / "signoff/dasla.limits.toml").read_text())
    spec = dict({c["name"]: c for c in limits["corner"]}[corner])
    spec["vdd"] = POINTS[corner]["vdd"]
    spec["params"] = {"vicm": POINTS[corner]["vicm"]}
    return corner_header.header(spec, os.environ.get("PDK_ROOT", "/opt/pdk"))


START = "set num_threads=1\nset wr_singlescale\n"


def chain_deck(config, mode, corner):
    stages = {"input": "(v(xdut.x1p) - v(xdut.x1n)) / pins", "ch1": "(v(xdut.midp) - v(xdut.midn)) / (v(xdut.x1p) - v(xdut.x1n))",
              "ch2": "(v(xdut.x3p) - v(xdut.x3n)) / (v(xdut.midp) - v(xdut.midn))",
              "driver": "(v(OUTP) - v(OUTN)) / (v(xdut.x3p) - v(xdut.x3n))", "chain": "(v(OUTP) - v(OUTN)) / pins"}
    responses = "".join(write_response(name, vector) for name, vector in stages.items())
    return f"""DASLA rate study, whole chain at code 32 with each stage probed, {config.name}, {mode}
{header(corner)}
.include cells.spice
{top(mode)}
.include {ROOT}/benches/fixture.sp
.include {ROOT}/benches/code32.sp
vdrive drive 0 dc 0 ac 1

.control
{START}op
let supply_ma = -i(vdd) * 1000
let input_ma = i(v.xdut.xinput.vsense) * 1000
let ch1_ma = (i(v.xdut.xcore.vsense_ch1_s1) + i(v.xdut.xcore.vsense_ch1_s2)) * 1000
let ch2_ma = (i(v.xdut.xcore.vsense_ch2_s1) + i(v.xdut.xcore.vsense_ch2_s2)) * 1000
let driver_ma = i(v.xdut.vsense_driver) * 1000
let x1_cm = (v(xdut.x1p) + v(xdut.x1n)) / 2
let x3_cm = (v(xdut.x3p) + v(xdut.x3n)) / 2
let input_source = v(xdut.xinput.src)
let ch1_source = v(xdut.xcore.ch1_s1)
let ch2_source = v(xdut.xcore.ch2_s1)
echo "supply_ma = $&supply_ma"
echo "input_ma = $&input_ma"
echo "ch1_ma = $&ch1_ma"
echo "ch2_ma = $&ch2_ma"
echo "driver_ma = $&driver_ma"
echo "x1_cm = $&x1_cm"
echo "x3_cm = $&x3_cm"
echo "input_source = $&input_source"
echo "ch1_source = $&ch1_source"
echo "ch2_source = $&ch2_source"

ac {SWEEP}
let pins = v(INP) - v(INN)
{responses}.endc
.end
"""


def block_deck(title, config, mode, corner, common_mode, inputs, blocks, vector, name):
    rate_b, tailgate = ("0", "vbn") if mode == "5g" else ("VDD", "0")
    blocks = blocks.replace("RATE_B", rate_b).replace("TAILGATE", tailgate)
    control = f"op\nac {SWEEP}\n{write_response(name, vector)}"
    return driven_deck(f"DASLA rate study, {title}, {config.name}, {mode}", None, common_mode, inputs, blocks,
                       control, includes=f"{header(corner)}\n.include cells.spice")


def core_deck(config, mode, corner, x1_cm):
    blocks = ("xcore VDD 0 vbn x1p x1n x3p x3n midp midn RATE_B TAILGATE dasla_core_rate\n"
              "xlos VDD 0 vbn cal_short midp midn los vpg dasla_los\nvshort cal_short 0 0")
    deck = block_deck("core fed at the input stage's common mode, LOS tap on mid, loaded by the driver",
                      config, mode, corner, x1_cm, ("x1p", "x1n"), blocks, "(v(x3p) - v(x3n)) / (v(x1p) - v(x1n))", "core")
    mid = write_response("ch1", "(v(midp) - v(midn)) / (v(x1p) - v(x1n))") + \
        write_response("ch2", "(v(x3p) - v(x3n)) / (v(midp) - v(midn))")
    return deck.replace(".endc", mid + ".endc")


def driver_deck(config, mode, corner, x3_cm):
    return block_deck("driver fed at the core's common mode, loaded by 50 fF per side and the latch",
                      config, mode, corner, x3_cm, ("x3p", "x3n"), "", "(v(OUTP) - v(OUTN)) / (v(x3p) - v(x3n))", "driver")


def caps_deck(config, mode, corner):
    """The node_caps bench on the rate cells: each side's capacitance on x1, mid, x3 and the output at 2 GHz."""
    deck = (ROOT / "benches/node_caps.sp").read_text()
    deck = deck.replace(".include $ROOT/spice/dasla.sp", f"{header(corner)}\n.include cells.spice\n{top(mode)}")
    deck = deck.replace("$ROOT", str(ROOT)).replace(".control\n", ".control\n" + START, 1)
    return deck.replace("* DASLA effective", f"* DASLA rate study, {config.name}, {mode}, effective", 1)


# RUNS

def case(config, mode, corner, out):
    folder = out / config.name / mode / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "cells.spice").write_text(cells(config))

    figures, _ = run_deck(folder, "chain", chain_deck(config, mode, corner))
    chain = {name: read_response(folder / f"{name}.dat") for name in STAGES + ("chain",)}
    run_deck(folder, "core", core_deck(config, mode, corner, figures["x1_cm"]))
    run_deck(folder, "driver", driver_deck(config, mode, corner, figures["x3_cm"]))
    if mode == "2g5" and corner == "ss_hot":
        caps, _ = run_deck(folder, "caps", caps_deck(config, mode, corner))
        figures.update(caps)
    blocks = {"input": chain["input"], "ch1": read_response(folder / "ch1.dat"),
              "ch2": read_response(folder / "ch2.dat"), "driver": read_response(folder / "driver.dat")}
    return figures, chain, blocks


def summary(figures, chain, blocks):
    freq = blocks["input"][0]
    row = {}
    product = np.ones_like(freq, dtype=complex)
    for name in STAGES:
        f, response = blocks[name]
        if not np.array_equal(f, freq):
            raise SimulationError("the block sweeps do not share one frequency axis")
        product = product * response
        row[f"{name}_db"] = 20 * math.log10(gain_at(f, response, REFERENCE))
        row[f"{name}_ghz"] = bandwidth(f, response, REFERENCE) / 1e9
        row[f"{name}_ma"] = figures[f"{name}_ma"]
        row[f"{name}_peak_db"] = 20 * math.log10(np.abs(response).max() / gain_at(f, response, REFERENCE))
    row["product_db"] = 20 * math.log10(gain_at(freq, product, REFERENCE))
    row["product_ghz"] = bandwidth(freq, product, REFERENCE) / 1e9
    row["product_peak_db"] = 20 * math.log10(np.abs(product).max() / gain_at(freq, product, REFERENCE))
    f, response = chain["chain"]
    row["chain_db"] = 20 * math.log10(gain_at(f, response, REFERENCE))
    row["chain_ghz"] = bandwidth(f, response, REFERENCE) / 1e9
    row["supply_ma"] = figures["supply_ma"]
    for name in ("x1_cap_ff", "mid_cap_ff", "x3_cap_ff", "out_cap_ff"):
        if name in figures:
            row[name] = figures[name]
    for name in ("input_source", "ch1_source", "ch2_source"):
        row[name] = figures[name]
    return row


def markdown(results):
    head = ("| Configuration | Mode | Corner | Input dB, GHz, mA | CH1 dB, GHz, mA | CH2 dB, GHz, mA | Driver dB, GHz, mA "
            "| Product dB, GHz | Chain GHz | Supply mA |\n|" + "---|" * 10 + "\n")
    lines = []
    for (config, mode, corner), row, error in results:
        if error:
            continue
        stages = " | ".join(f"{row[f'{n}_db']:.2f}, {row[f'{n}_ghz']:.2f}, {row[f'{n}_ma']:.2f}" for n in STAGES)
        lines.append(f"| {config.name} | {mode} | {corner} | {stages} | {row['product_db']:.2f}, {row['product_ghz']:.3f} "
                     f"| {row['chain_ghz']:.3f} | {row['supply_ma']:.2f} |")
    names = dict.fromkeys(config for (config, _, _), _, _ in results)
    legend = "\n".join(f"- {config.name}: {config.about}" for config in names)
    return head + "\n".join(lines) + "\n\n" + legend + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=",".join(CONFIGS))
    parser.add_argument("--mode", default="5g,2g5")
    parser.add_argument("--corner", default="ss_hot,ff_hot")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", type=Path, default=ROOT / "build/rate")
    parser.add_argument("--name", default="stages", help="name of the result files in --out")
    args = parser.parse_args()

    jobs = []
    for name in args.config.split(","):
        config = CONFIGS[name]
        modes = ["2g5"] if config.name.startswith("built") else args.mode.split(",")
        for mode in modes:
            if mode == "2g5" and config.switch_share is None and not config.name.startswith("built"):
                continue
            for corner in args.corner.split(","):
                jobs.append((config, mode, corner))

    def work(job):
        config, mode, corner = job
        try:
            return job, summary(*case(config, mode, corner, args.out)), None
        except Exception as error:  # a failed run is reported, never tabled
            return job, None, error

    with ThreadPoolExecutor(max_workers=min(args.jobs, 3)) as pool:
        results = list(pool.map(work, jobs))

    failed = 0
    lines = []
    for (config, mode, corner), row, error in results:
        if error:
            failed += 1
            print(f"FAILED {config.name} {mode} {corner}: {error}", file=sys.stderr)
            continue
        values = " ".join(f"{key}={value:.4g}" for key, value in row.items())
        line = f"{config.name} {mode} {corner} {values}"
        lines.append(line)
        print(line, flush=True)
    (args.out / f"{args.name}.txt").write_text("\n".join(lines) + "\n")
    (args.out / f"{args.name}.md").write_text(markdown(results))
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
