#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from dasla_meas import DataError, code_value, logic_level, read_wrdata, search_codes  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = CELLS / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
DONT_USE = ["sky130_fd_sc_hd__lpflow_*", "sky130_fd_sc_hd__probe*"]

# TYPICAL MODEL
LSB = Fraction("0.65e-3")
MODEL = {"gain": "150", "fp1": "2.6e9", "fp2": "6e9", "vlim": "0.195", "lsb": f"{float(LSB)!r}",
         "vn": "2.5n", "vth": "0.9", "vedge": "0.02", "vcm": "1.45"}

# SCHEDULE, NS
# A case starts at a multiple of the 100 ns clock period, in the low half
# before a rising edge at 50 ns. Every case holds rst_n low for its first 20 ns
# and raises cal_en at 60 ns. The first case's reset is low from time zero and
# ends before the first clock edge.
PERIOD_NS = 100
RESET_NS = 20
ENABLE_NS = 60
EDGE_NS = 0.2
READ_BEFORE_END_NS = 75    # in the clock's low half, where latch_clk would be high mid-search
# With a print step much above 1 ns, d_cosim schedules its first outputs
# before the time of its first call and warns, so the step stays at 1 ns.
STEP = "1n"
MAX_STEP = "5n"

# Offsets on each side of a boundary, in LSB
NEAR = Fraction(1, 20)

SIGNALS = ["code5", "code4", "code3", "code2", "code1", "code0", "cal_short", "latch_clk", "cal_done"]
RESET_CHECKS = 8


@dataclass
class Case:
    name: str
    offset: Fraction                                   # input-referred, LSB
    cycles: int = 17
    enable: list = field(default_factory=list)         # later cal_en edges (ns, level)
    reset: tuple = None                                # later rst_n low window (ns, ns)
    drift: tuple = None                                # (ns, offset) set later in the case
    finishes: bool = True

    def final_offset(self):
        return self.drift[1] if self.drift else self.offset

    def expected_codes(self):
        return search_codes(self.final_offset()) if self.finishes else {32}


def cases():
    found = []

    # Half-LSB boundaries
    # On a boundary both neighbouring codes are half an LSB away, and the
    # comparator sees an output of zero give or take the solver's rounding, so
    # either code is accepted there and only there.
    for code in range(1, 64):
        boundary = code - 32 - Fraction(1, 2)
        for side, offset in (("below", boundary - NEAR), ("at", boundary), ("above", boundary + NEAR)):
            found.append(Case(f"boundary {code} {side}", offset))

    # Beyond both end codes
    for offset in (-33, -45, -100):
        found.append(Case("beyond code 0", Fraction(offset)))
    for offset in (32, 45, 100):
        found.append(Case("beyond code 63", Fraction(offset)))

    # Restart while a search runs
    # cal_en is low for two cycles early in the search, and the new start
    # lands with bits 5 and 4 decided.
    for offset in (Fraction("-11.4"), Fraction("9.3")):
        found.append(Case("restart mid-search", offset, cycles=23, enable=[(460, 0), (660, 1)]))

    # New search after a drift of the offset, with no reset between
    found.append(Case("second search after drift", Fraction("12.3"), cycles=34,
                      enable=[(1560, 0), (1760, 1)], drift=(1560, Fraction("-5.2"))))

    # cal_en falls in the middle of a search, which still runs to its end
    found.append(Case("cal_en falls mid-search", Fraction("-3.7"), enable=[(760, 0)]))

    # Reset in the middle of a search, in the second half of a trial cycle
    # while latch_clk is high. With cal_en low the logic stays at its reset
    # values, and with cal_en held high it starts a new search.
    found.append(Case("reset mid-search, cal_en low", Fraction("13.6"), enable=[(910, 0)], reset=(910, 940),
                      finishes=False))
    found.append(Case("reset mid-search, cal_en high", Fraction("-7.4"), cycles=25, reset=(910, 940)))
    return found


# DECK
class Source:
    """PWL points of a logic source that starts low, with EDGE_NS edges."""

    def __init__(self):
        self.level = 0
        self.points = [(0, 0)]

    def set(self, time, value):
        if value != self.level:
            self.points += [(time, self.level), (time + EDGE_NS, value)]
            self.level = value

    def pwl(self):
        return " ".join(f"{time:.1f}n {'{vdd}' if value else 0}" for time, value in self.points)


def deck(schedule, header, logic_cell, osdi):
    reset = Source()
    enable = Source()
    stops = []
    samples = []

    start = 0
    for case in schedule:
        reset.set(start, 0)
        enable.set(start, 0)
        if start:
            stops.append((start, case.offset))
        reset.set(start + RESET_NS, 1)
        enable.set(start + ENABLE_NS, 1)
        for time, value in case.enable:
            enable.set(start + time, value)
        during = None
        if case.reset:
            reset.set(start + case.reset[0], 0)
            reset.set(start + case.reset[1], 1)
            during = start + sum(case.reset) / 2
        if case.drift:
            stops.append((start + case.drift[0], case.drift[1]))
        start += case.cycles * PERIOD_NS
        samples.append((start - READ_BEFORE_END_NS, during))
    stop_ns = start
    when = sorted({time for pair in samples for time in pair if time is not None})

    lines = [
        "dasla_cal around the typical model, half-LSB boundaries, end codes, restart and reset",
        f".include {header}",
        f".include {logic_cell}",
        f".include {ROOT / 'benches/logic_harness.sp'}",
        "",
        "* MODEL",
        "* The model shorts its own input while cal_short is high, so the pins only",
        "* sit at the common mode.",
        ".model dasla_typical dasla_la " + " ".join(f"{name}={value}" for name, value in MODEL.items()) + " vos=0",
        "vcommon inp 0 1.2",
        "rinput inp inn 1",
        "nchain inp inn outp outn cal_short code5 code4 code3 code2 code1 code0 dasla_typical",
        "cop outp 0 50f",
        "con outn 0 50f",
        "",
        f"vreset reset_source 0 pwl({reset.pwl()})",
        f"venable enable_source 0 pwl({enable.pwl()})",
        "",
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        "save " + " ".join(SIGNALS),
    ]
    lines += [f"stop when time = {time}n" for time, _ in stops]
    lines.append(f"altermod dasla_typical vos = {float(schedule[0].offset * LSB)!r}")
    lines.append(f"tran {STEP} {stop_ns}n 0 {MAX_STEP}")
    for _, offset in stops:
        lines.append(f"altermod dasla_typical vos = {float(offset * LSB)!r}")
        lines.append("resume")

    # Samples at the read times only, in a plot of their own
    lines += [
        "let run_end = time[length(time) - 1]",
        'echo "run_end $&run_end"',
        "setplot new",
        "compose when values " + " ".join(f"{time:.1f}n" for time in when),
        "setscale when",
    ]
    lines += [f"let {name} = interpolate(tran1.{name})" for name in SIGNALS]
    lines += [
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata logic.dat " + " ".join(SIGNALS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", samples, stop_ns


# RESULTS OF THE MODEL BENCH
def judge(schedule, samples, time, values, vdd):
    columns = {round(moment * 1e9, 1): values[:, index] for index, moment in enumerate(time)}

    def levels(moment):
        if round(moment, 1) not in columns:
            raise DataError(f"no sample at {moment} ns")
        return [logic_level(value, vdd) for value in columns[round(moment, 1)]]

    misses = []
    report = []
    for case, (read, during) in zip(schedule, samples):
        final = levels(read)
        code = code_value(final[:6])
        short, latch, done = final[6:]
        expected = case.expected_codes()
        problems = []
        if code not in expected:
            problems.append(f"code {code}, expected {' or '.join(str(value) for value in sorted(expected))}")
        if done != int(case.finishes):
            problems.append(f"cal_done {done}, expected {int(case.finishes)}")
        if short != 0 or latch != 0:
            problems.append(f"cal_short {short} and latch_clk {latch}, expected 0")
        if during is not None:
            held = levels(during)
            if code_value(held[:6]) != 32 or held[6:] != [0, 0, 0]:
                problems.append(f"outputs during reset {held}, expected code 32 and the rest low")
        outcome = "; ".join(problems) or "as expected"
        line = f"{case.name} (offset {float(case.final_offset()):g} LSB): code {code}, cal_done {done}: {outcome}"
        report.append(line)
        if problems:
            misses.append(line)
    return misses, report


def run_model_bench(folder, header, vdd):
    schedule = cases()
    logic_cell = folder / "dasla_logic.sp"
    logic_cell.write_text((ROOT / "spice/dasla_logic.sp").read_text().replace("$ROOT", str(ROOT)))
    text, samples, stop_ns = deck(schedule, header, logic_cell, ROOT / "build/model/dasla_la.osdi")
    (folder / "logic.sp").write_text(text)
    (folder / "logic.dat").unlink(missing_ok=True)

    log = folder / "logic_ngspice.log"
    with log.open("w") as output:
        status = subprocess.run(["ngspice", "-n", "-b", "logic.sp"], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    # An ignored line or a bad source is only a warning in ngspice, so warnings fail the run as well.
    lines = log.read_text().splitlines()
    errors = [line for line in lines if line.lower().startswith("error") or "warning" in line.lower()]
    if status != 0 or errors:
        raise DataError(f"ngspice exit {status}, {len(errors)} error or warning lines in {log}: {errors[:3]}")

    # interpolate() would extrapolate past a run cut short
    ends = [line.split()[1] for line in lines if line.startswith("run_end ")]
    if len(ends) != 1 or abs(float(ends[0]) - stop_ns * 1e-9) > 1e-12:
        raise DataError(f"run ends at {ends}, expected {stop_ns} ns, see {log}")

    time, values = read_wrdata(folder / "logic.dat", vectors=len(SIGNALS))
    misses, report = judge(schedule, samples, time, values, vdd)
    (folder / "logic_cases.txt").write_text("\n".join(report) + "\n")
    return len(schedule), misses


# RESET TEST IN ICARUS
def run(command, folder, log):
    with (folder / log).open("w") as output:
        status = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise DataError(f"{command[0]} exit {status}, see {folder / log}")
    return (folder / log).read_text()


def synthesise(folder):
    dont_use = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    script = "\n".join([
        f"read_slang {ROOT / 'rtl/dasla_cal.sv'}",
        "hierarchy -check -top dasla_cal",
        "synth -top dasla_cal -flatten",
        f"dfflibmap {dont_use} -liberty {LIBERTY}",
        f"abc {dont_use} -liberty {LIBERTY}",
        "opt_clean -purge",
        f"stat -liberty {LIBERTY}",
        "write_verilog -noattr -noexpr dasla_cal_gates.v",
    ])
    (folder / "dasla_cal_gates.ys").write_text(script + "\n")
    (folder / "dasla_cal_gates.v").unlink(missing_ok=True)
    run(["yosys", "-q", "-l", "yosys.log", "dasla_cal_gates.ys"], folder, "yosys.out")
    netlist = (folder / "dasla_cal_gates.v").read_text()
    if "sky130_fd_sc_hd__df" not in netlist:
        raise DataError(f"no sky130_fd_sc_hd flip-flop in {folder / 'dasla_cal_gates.v'}")
    return folder / "dasla_cal_gates.v"


def reset_test(folder, name, sources, defines=()):
    bench = ROOT / "tests/cases/dasla_cal_reset_tb.sv"
    run(["iverilog", "-g2012", *defines, "-s", "dasla_cal_reset_tb", "-o", f"{name}.vvp", str(bench),
         *map(str, sources)], folder, f"{name}_iverilog.log")
    text = run(["vvp", "-n", f"{name}.vvp"], folder, f"{name}_vvp.log")
    checks = re.findall(r"^checks = (\d+)$", text, re.MULTILINE)
    unknown = re.findall(r"^unknown_outputs = (\d+)$", text, re.MULTILINE)
    if checks != [str(RESET_CHECKS)] or len(unknown) != 1:
        raise DataError(f"{name}: expected {RESET_CHECKS} checks and one count in {folder / f'{name}_vvp.log'}")
    return int(unknown[0])


def run_reset_tests(folder):
    models = CELLS / "verilog"
    rtl = reset_test(folder, "reset_rtl", [ROOT / "rtl/dasla_cal.sv"])
    netlist = synthesise(folder)
    gates = reset_test(folder, "reset_gates", [models / "primitives.v", models / "sky130_fd_sc_hd.v", netlist],
                       ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"])
    return rtl, gates


def main():
    parser = argparse.ArgumentParser(description="Logic bench of dasla_cal: search around the model, reset in Icarus.")
    parser.add_argument("--dir", type=Path, help="run folder, instead of $SIGNOFF_DIR")
    args = parser.parse_args()

    if args.dir is None and not os.environ.get("SIGNOFF_DIR"):
        sys.exit("logic: SIGNOFF_DIR is not set and no --dir was given")
    folder = (args.dir or Path(os.environ["SIGNOFF_DIR"])).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(os.environ.get("SIGNOFF_HEADER") or ROOT / "build/hdr/tt.sp")
    vdd = float(os.environ.get("SIGNOFF_VDD") or 1.8)

    missing = [tool for tool in ("ngspice", "yosys", "iverilog", "vvp") if shutil.which(tool) is None]
    needed = [header, ROOT / "build/cosim/dasla_cal_cosim.so", ROOT / "build/model/dasla_la.osdi", LIBERTY,
              CELLS / "verilog/primitives.v", CELLS / "verilog/sky130_fd_sc_hd.v"]
    missing += [str(path) for path in needed if not path.is_file()]
    if missing:
        sys.exit(f"logic: missing {', '.join(missing)}")

    try:
        count, misses = run_model_bench(folder, header, vdd)
        rtl_unknown, gate_unknown = run_reset_tests(folder)
    except DataError as error:
        sys.exit(f"logic: {error}")

    for miss in misses:
        print(f"miss: {miss}")
    print(f"cases = {count}")
    print(f"failures = {len(misses)}")
    print(f"unknown_rtl = {rtl_unknown}")
    print(f"unknown_gates = {gate_unknown}")
    print(f"unknown_outputs = {rtl_unknown + gate_unknown}")


if __name__ == "__main__":
    main()
