#!/usr/bin/env python3
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_fit  # noqa: E402
from dasla_meas import DataError  # noqa: E402

CELL = "dasla_swing"
OPEN = "dasla_swing_open"
BREAK = ("XMIR", 2, "rp")            # the loop amplifier's input gate on the replica load
SWEEP = "dec 40 1e2 10e9"


def open_loop_cell(netlist):
    """dasla_swing from a netlist with its loop opened at the amplifier's replica-side gate.

    The copy is named dasla_swing_open and adds one port, loopin (the gate
    that rp drove), so that the bench can close the loop for DC and drive it
    for AC. rp, the replica load's output in dasla_driver, is a port already.
    """
    body = model_fit.subckt_text(netlist, CELL).rstrip("\n").split("\n")

    name, position, net = BREAK
    hits = [i for i, line in enumerate(body) if line.split() and line.split()[0].lower() == name.lower()]
    if len(hits) != 1:
        raise DataError(f"expected one {name} in {CELL}, found {len(hits)}")
    fields = body[hits[0]].split()
    if len(fields) <= position or fields[position] != net:
        raise DataError(f"{name} in {CELL} does not have {net} as node {position}: {body[hits[0]]}")
    fields[position] = "loopin"
    body[hits[0]] = " ".join(fields)
    header = body[0].split()
    if net not in header[2:]:
        raise DataError(f"{CELL} has no port {net}: {body[0]}")
    body[0] = " ".join([".subckt", OPEN] + header[2:] + ["loopin"])
    return "\n".join(body) + "\n"


def loop_deck(corner, cell):
    # 1 kH closes the loop for the operating point and opens it above a few Hz;
    # 1 F carries the AC drive onto the gate.
    head = model_fit.loop_deck_head(corner, "DASLA swing loop gain, opened at the loop amplifier's input", cell)
    return head + f"""xswing VDD 0 vbn vsw vtail vcas rp loopin {OPEN}

* DRIVER AND REPLICA ON THE TAIL LINE, FULLY SWITCHED FROM CH2'S LEVELS
xdriver VDD 0 vtail vcas vsw x3p x3n OUTP OUTN rp dasla_driver
vx3p x3p 0 {{vdd - 0.2}}
vx3n x3n 0 {{vdd - 0.7}}
cop OUTP 0 50f
con OUTN 0 50f

* LOOP BREAK
lbreak rp loopin 1k
cdrive loopin drive 1
vdrive drive 0 dc 0 ac 1

.control
{model_fit.CONTROL_START}op
let vtail_v = v(vtail)
let drop_v = v(VDD) - v(rp)
echo "vtail_v = $&vtail_v"
echo "drop_v = $&drop_v"
ac {SWEEP}
{model_fit.write_response("loop", "-v(rp) / v(loopin)")}.endc
.end
"""


def main():
    figures, loop, margin, unity = model_fit.loop_bench("swing_loop", open_loop_cell, loop_deck)
    vtail, drop = model_fit.needed(figures, ["vtail_v", "drop_v"], "swing_loop")
    model_fit.report({
        "vtail_v": vtail,
        "replica_drop_mv": drop * 1e3,
        "loop_gain_db": 20 * math.log10(abs(loop[0])),
        "swing_ugf_mhz": unity / 1e6,
        "swing_pm_deg": margin,
    })


if __name__ == "__main__":
    model_fit.run_bench("swing_loop", main)
