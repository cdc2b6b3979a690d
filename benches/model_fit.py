import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from dasla_meas import DataError, read_wrdata  # noqa: E402
from dasla_meas.response import (bandwidth, fit_two_poles, gain_at, limit_amplitude, phase_margin,  # noqa: E402
                                 two_pole_bandwidth, white_equivalent)

OSDI = ROOT / "build/model/dasla_la.osdi"
MODEL = "dasla_model"
REFERENCE = 1e7                     # gain is read at 10 MHz, as in the ac bench
SWEEP = "dec 50 1e6 20e9"
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)
EDGE = 0.02                         # soft threshold of the model's control pins, V

Corner = namedtuple("Corner", "name folder header netlist vdd vicm seed")
Fit = namedtuple("Fit", "parameters figures response")


class SimulationError(RuntimeError):
    pass


def corner_from_environment():
    """The corner that signoff hands a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VICM")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return Corner(os.environ["SIGNOFF_CORNER"], Path(os.environ["SIGNOFF_DIR"]),
                  Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                  float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VICM"]),
                  int(os.environ.get("SIGNOFF_SEED") or 1))


# NGSPICE
STEPPING = re.compile(r"(gmin|source) stepping (failed|completed)", re.I)


def solver_trouble(output):
    """Lines of an ngspice log that say a result cannot be trusted.

    An operating point that ngspice finds by a later fallback (true gmin or source
    stepping) after an earlier one failed is converged, so such a failure counts only
    when no stepping completes after it. The transient operating point, the last
    fallback, leaves latches wherever they land and always counts.
    """
    lines = output.splitlines()
    trouble = []
    for index, line in enumerate(lines):
        if re.search(r"transient op", line, re.I):
            trouble.append(line)
        elif STEPPING.search(line):
            if STEPPING.search(line).group(2).lower() == "completed":
                continue
            outcomes = [STEPPING.search(later).group(2).lower() for later in lines[index + 1:] if STEPPING.search(later)]
            if not outcomes or outcomes[0] != "completed":
                trouble.append(line)
        elif re.search(r"\berror\b|no convergence|timestep too small|failed", line, re.I):
            trouble.append(line)
    return trouble


def run_deck(folder, name, text):
    """Write a deck in folder, run it in batch mode, and return its printed figures and log."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise SimulationError(f"{deck}: ngspice did not run: {error}") from error
    output = result.stdout + result.stderr
    log.write_text(output)
    trouble = solver_trouble(output)
    if result.returncode != 0 or trouble:
        detail = "\n".join(trouble[:5]) or output[-1500:]
        raise SimulationError(f"{deck}: ngspice exit {result.returncode}\n{detail}")
    return {name: float(value) for name, value in FIGURE.findall(output)}, output


def needed(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"{deck}: no {', '.join(missing)} in its log")
    return [figures[name] for name in names]


def read_response(path):
    """Complex response written by wrdata as its real and imaginary parts."""
    freq, (real, imag) = read_wrdata(path, 2)
    return freq, real + 1j * imag


def simulated_netlist(corner):
    """The netlist that signoff simulates at this corner, as text."""
    try:
        return corner.netlist.read_text()
    except OSError as error:
        raise SimulationError(f"cannot read {corner.netlist}: {error.strerror}") from error


def subckt_text(netlist, cell):
    """One .subckt of a netlist, continuation lines joined, ending with its .ends line."""
    lines = re.sub(r"\n\+", " ", netlist).splitlines()
    start = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.I)]
    if len(start) != 1:
        raise DataError(f"expected one .subckt {cell} in the netlist, found {len(start)}")
    body = []
    for line in lines[start[0]:]:
        body.append(line)
        if re.match(r"\.ends\b", line, re.I):
            return "\n".join(body) + "\n"
    raise DataError(f"no .ends after .subckt {cell}")


def loop_gain(corner, name, deck):
    """Run a deck that writes the loop gain as loop.dat; return its figures, the response and the phase margin."""
    figures, _ = run_deck(corner.folder, name, deck)
    freq, loop = read_response(corner.folder / "loop.dat")
    margin, unity = phase_margin(freq, loop)
    return figures, loop, margin, unity


def loop_deck_head(corner, title, cell):
    """The opening of a loop bench's deck: title, models, netlist, the opened cell, supply and bias."""
    return (f"{title}\n.include {corner.header}\n.include {corner.netlist}\n{cell}\n"
            "vdd VDD 0 {vdd}\niref VDD IREF 100u\nxbias VDD 0 IREF vbn dasla_bias\n"
            "xref VDD 0 vsw tap_hi tap_lo vpg dasla_ref\n")


def loop_bench(name, open_loop_cell, loop_deck):
    """A loop bench run by signoff: cut the loop in the simulated netlist's cell, run its deck, read the loop gain."""
    corner = corner_from_environment()
    cell = open_loop_cell(simulated_netlist(corner))
    return loop_gain(corner, name, loop_deck(corner, cell))


def run_bench(name, main):
    """Run a bench's main, turning a failed simulation or unreadable output into a named exit."""
    try:
        main()
    except (SimulationError, DataError, ValueError) as error:
        sys.exit(f"{name}: {error}")


def write_response(name, vector):
    return (f"let {name}_re = real({vector})\nlet {name}_im = imag({vector})\n"
            f"wrdata {name}.dat {name}_re {name}_im\n")


CONTROL_START = "set num_threads=1\nset wr_singlescale\n"


# BLOCK DECKS

# The pins driven by a differential AC source through 50 ohm a side.
SOURCE = """* SUPPLY, REFERENCE AND 50 OHM SOURCE
vdd VDD 0 {vdd}
iref VDD IREF 100u
vcm cm 0 {vicm}
vdrive drive 0 dc 0 ac 1
esp sp cm drive 0 0.5
esn sn cm drive 0 -0.5
rsp sp INP 50
rsn sn INN 50
"""


def input_deck(corner):
    # KLU gives wrong .noise results, so this deck asks for the Sparse solver.
    return f"""DASLA model fit, input stage with bias and trim DAC at code 32, loaded by the core
.include {corner.header}
.include {corner.netlist}
.option sparse

{SOURCE}
* BLOCKS
xbias VDD 0 IREF vbn dasla_bias
xref VDD 0 vsw tap_hi tap_lo vpg dasla_ref
xinput VDD 0 INP INN CAL_SHORT vbn x1p x1n dasla_input
xdac VDD 0 vbn tap_hi tap_lo CAL_SHORT CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 x1p x1n dasla_dac
xcore VDD 0 vbn x1p x1n x3p x3n midp midn dasla_core

* TRIM AT CODE 32, INPUT CONNECTED
vcode5 CODE5 0 {{vdd}}
vcode4 CODE4 0 0
vcode3 CODE3 0 0
vcode2 CODE2 0 0
vcode1 CODE1 0 0
vcode0 CODE0 0 0
vshort CAL_SHORT 0 0
.csparam supply={{vdd}}

.control
{CONTROL_START}op
let x1_cm = (v(x1p) + v(x1n)) / 2
echo "x1_cm = $&x1_cm"

ac {SWEEP}
let pins = v(INP) - v(INN)
{write_response("input", "(v(x1p) - v(x1n)) / pins")}{write_response("core_loaded", "(v(x3p) - v(x3n)) / pins")}
noise v(x3p,x3n) vdrive {SWEEP}
setplot noise1
wrdata input_noise.dat onoise_spectrum

* TRIM STEP, CODE 0 AGAINST CODE 63
foreach bit 5 4 3 2 1 0
  alter vcode$bit dc = 0
end
op
let x1_code0 = v(x1p) - v(x1n)
echo "x1_code0 = $&x1_code0"
foreach bit 5 4 3 2 1 0
  alter vcode$bit dc = $&supply
end
op
let x1_code63 = v(x1p) - v(x1n)
echo "x1_code63 = $&x1_code63"
.endc
.end
"""


def driven_deck(title, corner, common_mode, inputs, blocks, control, includes=None):
    """A block fed differentially at a given common mode, with the driver, latch and CDR input after it.

    includes replaces the corner's header and netlist lines when given.
    """
    positive, negative = inputs
    if includes is None:
        includes = f".include {corner.header}\n.include {corner.netlist}"
    return f"""{title}
{includes}

* SUPPLY, REFERENCE AND DRIVE
vdd VDD 0 {{vdd}}
iref VDD IREF 100u
vcm cm 0 {common_mode:.6f}
vdrive drive 0 dc 0 ac 1
ep {positive} cm drive 0 0.5
en {negative} cm drive 0 -0.5

* BLOCKS AND THE CDR INPUT
xbias VDD 0 IREF vbn dasla_bias
xref VDD 0 vsw tap_hi tap_lo vpg dasla_ref
{blocks}
xswing VDD 0 vbn vsw vtail vcas rp dasla_swing
xdriver VDD 0 vtail vcas vsw x3p x3n OUTP OUTN rp dasla_driver
xlatch VDD 0 LATCH_CLK OUTP OUTN COMP dasla_latch
vlatch LATCH_CLK 0 0
cop OUTP 0 50f
con OUTN 0 50f
.nodeset v(xlatch.q)=0 v(xlatch.qb)={{vdd}}

.control
{CONTROL_START}{control}.endc
.end
"""


def core_deck(corner, x1_cm):
    control = f"""op
let x3_cm = (v(x3p) + v(x3n)) / 2
echo "x3_cm = $&x3_cm"

ac {SWEEP}
{write_response("core", "(v(x3p) - v(x3n)) / (v(x1p) - v(x1n))")}"""
    return driven_deck("DASLA model fit, core fed at the input stage's output common mode, loaded by the driver",
                       corner, x1_cm, ("x1p", "x1n"), "xcore VDD 0 vbn x1p x1n x3p x3n midp midn dasla_core", control)


def driver_deck(corner, x3_cm):
    control = f"""op
let out_cm = (v(OUTP) + v(OUTN)) / 2
echo "out_cm = $&out_cm"

ac {SWEEP}
{write_response("driver", "(v(OUTP) - v(OUTN)) / (v(x3p) - v(x3n))")}
dc vdrive -0.6 0.6 0.01
let out = v(OUTP) - v(OUTN)
wrdata driver_dc.dat out
"""
    return driven_deck("DASLA model fit, driver fed at the core's output common mode, loaded by 50 fF per side and the latch",
                       corner, x3_cm, ("x3p", "x3n"), "", control)


# FIT

def fit(corner):
    """Fit the model at the corner. Returns its parameters, the figures of the fit and the product response."""
    folder = corner.folder / "fit"

    figures, log = run_deck(folder, "fit_input", input_deck(corner))
    if "Using KLU" in log:
        raise SimulationError("fit_input: .noise ran with KLU, whose results are wrong")
    x1_cm, code0, code63 = needed(figures, ["x1_cm", "x1_code0", "x1_code63"], "fit_input")
    freq, input_response = read_response(folder / "input.dat")
    noise_freq, (output_noise,) = read_wrdata(folder / "input_noise.dat", 1)
    _, loaded_response = read_response(folder / "core_loaded.dat")

    figures, _ = run_deck(folder, "fit_core", core_deck(corner, x1_cm))
    (x3_cm,) = needed(figures, ["x3_cm"], "fit_core")
    core_freq, core_response = read_response(folder / "core.dat")

    figures, _ = run_deck(folder, "fit_driver", driver_deck(corner, x3_cm))
    (out_cm,) = needed(figures, ["out_cm"], "fit_driver")
    driver_freq, driver_response = read_response(folder / "driver.dat")
    sweep, (transfer,) = read_wrdata(folder / "driver_dc.dat", 1)

    if not (np.array_equal(freq, core_freq) and np.array_equal(freq, driver_freq)):
        raise DataError("the block sweeps do not share one frequency axis")
    product = input_response * core_response * driver_response
    gain, fp1, fp2 = fit_two_poles(freq, product, REFERENCE)
    bw_fit = two_pole_bandwidth(fp1, fp2)

    # Input-referred at the pins, through the input stage and the core that it sees.
    pin_noise = output_noise / np.abs(np.interp(noise_freq, freq, np.abs(loaded_response)))
    vn = white_equivalent(noise_freq, pin_noise, noise_freq[0], bw_fit)

    input_gain = gain_at(freq, input_response, REFERENCE)
    lsb = (code0 - code63) / 63 / input_gain
    if lsb <= 0:
        raise DataError(f"a higher code must lower the output, got {lsb * 1e3:g} mV per code")
    vlim = limit_amplitude(sweep, transfer)

    parameters = {"gain": gain, "fp1": fp1, "fp2": fp2, "vlim": vlim, "vos": 0.0, "lsb": lsb, "vn": vn,
                  "vth": corner.vdd / 2, "vedge": EDGE, "vcm": out_cm}
    figures = {
        "input_gain_db": 20 * np.log10(input_gain),
        "core_gain_db": 20 * np.log10(gain_at(freq, core_response, REFERENCE)),
        "driver_gain_db": 20 * np.log10(gain_at(freq, driver_response, REFERENCE)),
        "fit_gain_db": 20 * np.log10(gain),
        "blocks_bw_ghz": bandwidth(freq, product, REFERENCE) / 1e9,
        "fp1_ghz": fp1 / 1e9,
        "fp2_ghz": fp2 / 1e9,
        "vlim_mv": vlim * 1e3,
        "lsb_mv": lsb * 1e3,
        "vn_nv": vn * 1e9,
        "x1_cm_v": x1_cm,
        "x3_cm_v": x3_cm,
        "out_cm_v": out_cm,
    }
    return Fit(parameters, figures, (freq, product))


# MODEL CARD

def model_card(parameters, name=MODEL):
    values = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
    return f".model {name} dasla_la {values}\n"


def write_card(path, parameters, origin):
    path = Path(path)
    path.write_text(f"* generated by {origin}\n" + model_card(parameters))
    return path


def read_card(path):
    """Parameters of a card written by write_card."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DataError(f"cannot read model card {path}: {error.strerror}") from error
    match = re.search(r"^\.model\s+\S+\s+dasla_la\s+(.*)$", text, re.M)
    if not match:
        raise DataError(f"{path}: no .model line of dasla_la")
    parameters = {}
    for item in match.group(1).split():
        key, equals, value = item.partition("=")
        try:
            if not equals:
                raise ValueError
            parameters[key] = float(value)
        except ValueError:
            raise DataError(f"{path}: expected key=value with a number, got {item!r}") from None
    missing = {"gain", "fp1", "fp2", "vlim", "lsb", "vn", "vth", "vcm"} - set(parameters)
    if missing:
        raise DataError(f"{path}: missing {', '.join(sorted(missing))}")
    return parameters


def instance(name, card, code=32):
    """Model instance at a fixed code, its card and its control sources, for decks with one model."""
    lines = [f".include {card}"]
    for bit in range(5, -1, -1):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines.append(f"vcode{bit} code{bit} 0 {level}")
    lines += ["vshort cal_short 0 0",
              f"N{name} inp inn outp outn cal_short code5 code4 code3 code2 code1 code0 {MODEL}"]
    return "\n".join(lines) + "\n"


# MODEL AND CHAIN AC

def model_ac(corner, card):
    deck = f"""DASLA model small-signal AC at code 32
.param vdd={corner.vdd} vicm={corner.vicm}
vcm cm 0 {{vicm}}
vdrive drive 0 dc 0 ac 1
esp sp cm drive 0 0.5
esn sn cm drive 0 -0.5
rsp sp inp 50
rsn sn inn 50
{instance("model", card)}
.control
pre_osdi {OSDI}
{CONTROL_START}ac {SWEEP}
{write_response("model", "(v(outp) - v(outn)) / (v(inp) - v(inn))")}.endc
.end
"""
    if not OSDI.exists():
        raise SimulationError(f"{OSDI} is missing; run `make model`")
    run_deck(corner.folder, "model_ac", deck)
    return read_response(corner.folder / "model.dat")


def chain_ac(corner):
    deck = f"""DASLA whole-chain small-signal AC at code 32, for the comparison with the model
.include {corner.header}
.include {corner.netlist}
.include {ROOT}/spice/dasla.sp
.include {ROOT}/benches/fixture.sp
.include {ROOT}/benches/code32.sp
vdrive drive 0 dc 0 ac 1

.control
{CONTROL_START}ac {SWEEP}
{write_response("chain", "(v(OUTP) - v(OUTN)) / (v(INP) - v(INN))")}.endc
.end
"""
    run_deck(corner.folder, "chain_ac", deck)
    return read_response(corner.folder / "chain.dat")


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
