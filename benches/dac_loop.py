#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_fit  # noqa: E402
from dasla_meas import DataError  # noqa: E402

CELL = "dasla_dac"
OPEN = "dasla_dac_open"
UNITS = 13                           # reference units on vbt in the replica's difference branch
UNIT_WIDTH = 1.7                     # um of gate width a unit
# Any kit device with its drain on rep_out and its gate on vbt: the schematic's XMref_N,
# or the extraction's instances of them, whose fingers carry w and m.
REFERENCE = re.compile(r"^(X\S+) rep_out vbt (.*)$", re.M)
SWEEP = "dec 40 1e3 1e10"


def open_loop_cell(netlist):
    """dasla_dac with its reference units' gates on vbt_loop, fed from vbt through 1 MH and from an AC source through 1 F.

    A copy of each reference unit, its drain on a source near rep_out, keeps
    the reference gates' load on vbt.
    """
    text = model_fit.subckt_text(netlist, CELL)
    units = REFERENCE.findall(text)
    width = sum(gate_width(rest) for _, rest in units)
    if abs(width - UNITS * UNIT_WIDTH) > 1e-6:
        raise DataError(f"expected {UNITS} reference units of {UNIT_WIDTH} um on vbt in {CELL}, "
                        f"found {width:g} um of gate width")
    broken = REFERENCE.sub(r"\1 rep_out vbt_loop \2", text)
    dummies = "".join(f"{name}_dummy dummy_drain vbt {rest}\n" for name, rest in units)
    loop = ("Lbreak vbt vbt_loop 1e6\nCinject vbt_loop inject 1\nvinject inject vss dc 0 ac 1\n"
            "vdummy dummy_drain vss 0.9\n" + dummies)
    header, rest = broken.split("\n", 1)
    header = header.replace(CELL, OPEN, 1)
    return header + "\n" + re.sub(r"^\.ends\b.*$", loop + ".ends", rest, count=1, flags=re.M)


def gate_width(parameters):
    """Gate width of one instance line's parameters, with its finger count m."""
    values = dict(re.findall(r"\b(w|m)=([0-9.eE+-]+)", parameters, re.I))
    values = {key.lower(): float(value) for key, value in values.items()}
    return values["w"] * values.get("m", 1.0)


def loop_deck(corner, cell):
    head = model_fit.loop_deck_head(corner, "DASLA trim DAC replica loop gain, opened at the reference units' gates", cell)
    return head + f"""
* DAC AT CODE 32 INTO THE INPUT STAGE'S OUTPUT LEVEL
vloadp outp 0 {{vdd - 0.3}}
vloadn outn 0 {{vdd - 0.3}}
vcode5 code5 0 {{vdd}}
xdac VDD 0 vbn tap_hi tap_lo 0 code5 0 0 0 0 0 outp outn {OPEN}

.control
{model_fit.CONTROL_START}op
ac {SWEEP}
{model_fit.write_response("loop", "-v(xdac.vbt) / v(xdac.vbt_loop)")}.endc
.end
"""


def main():
    _, loop, margin, unity = model_fit.loop_bench("dac_loop", open_loop_cell, loop_deck)
    model_fit.report({
        "dac_loop_gain_db": 20 * math.log10(abs(loop[0])),
        "dac_loop_ugf_mhz": unity / 1e6,
        "dac_loop_pm_deg": margin,
    })


if __name__ == "__main__":
    model_fit.run_bench("dac_loop", main)
