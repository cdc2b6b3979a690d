#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_fit  # noqa: E402
from dasla_meas import DataError, read_wrdata  # noqa: E402

CELL = "dasla_ref"
OPEN = "dasla_ref_open"
MIRROR = re.compile(r"^(XMP[ABSTX]|XMSL) (\S+) vpg (\S+) (.*)$", re.M)
COPIES = 6                           # pfets on vpg: both core branches, vsw, taps, amplifier tail, start-up sense
SWEEP = "dec 40 1e3 1e10"


def open_loop_cell(netlist):
    """dasla_ref with the mirror gates on a new port loopin, in place of vpg.

    vpg keeps the amplifier's output, the compensation capacitor and the
    start-up pull. The start-up's sense copy XMSL moves with the mirror, since
    it carries a copy of the mirror's current. A dummy of each pfet, its gate on
    vpg and its drain on a source, keeps the gates' load on vpg, and one more
    dummy of XMPA stands for the copy in dasla_los, which hangs on the port vpg.
    """
    text = model_fit.subckt_text(netlist, CELL)
    copies = MIRROR.findall(text)
    if len(copies) != COPIES:
        raise DataError(f"expected {COPIES} mirror pfets on vpg in {CELL}, found {len(copies)}")
    broken = MIRROR.sub(r"\1 \2 loopin \3 \4", text)
    dummies = "".join(f"{name}_dummy dummy_drain vpg vdd {rest}\n"
                      for name, _, _, rest in copies)
    dummies += f"XMPL_dummy dummy_drain vpg vdd {copies[0][3]}\n"
    header, rest = broken.split("\n", 1)
    header = header.replace(CELL, OPEN, 1) + " loopin"
    return header + "\n" + re.sub(r"^\.ends\b.*$", "vdummy dummy_drain vss 0.8\n" + dummies + ".ends",
                                  rest, count=1, flags=re.M)


def head(corner, title, cell):
    return f"{title}\n.include {corner.header}\n.include {corner.netlist}\n{cell}\nvdd VDD 0 {{vdd}}\n"


def loop_deck(corner, cell):
    # 1 MH closes the loop for the operating point and opens it above 1 kHz, where
    # the amplifier's output resistance is no longer small against it; 1 F
    # carries the AC drive onto the mirror gates.
    return head(corner, "DASLA reference loop gain, opened at the mirror gates", cell) + f"""xref VDD 0 vsw tap_hi tap_lo vpg loopin {OPEN}
lbreak vpg loopin 1e6
cdrive loopin drive 1
vdrive drive 0 dc 0 ac 1

.control
{model_fit.CONTROL_START}op
let vsw_mv = (v(VDD) - v(vsw)) * 1000
echo "vsw_mv = $&vsw_mv"
ac {SWEEP}
{model_fit.write_response("loop", "-v(vpg) / v(loopin)")}.endc
.end
"""


def sweep_deck(corner, cell):
    # With the mirror gates forced, every DC solution of the closed loop is a
    # gate voltage at which the amplifier's output returns the same voltage.
    # The open amplifier and the start-up inverter need more iterations and a
    # smaller gmin at some points of the sweep (ss_cold, 1.89 V). 2 mV steps gave the
    # same single solution at every corner and supply as 1 mV steps, at half the cost.
    return head(corner, "DASLA reference operating points, mirror gates swept", cell) + f"""xref VDD 0 vsw tap_hi tap_lo vpg loopin {OPEN}
vloop loopin 0 0

.control
{model_fit.CONTROL_START}option itl1=1000 itl2=1000 gmin=1e-15
dc vloop 0 {corner.vdd} 2m
let returned = v(vpg) - v(loopin)
wrdata sweep.dat returned
.endc
.end
"""


def main():
    corner = model_fit.corner_from_environment()
    cell = open_loop_cell(model_fit.simulated_netlist(corner))
    figures, loop, margin, unity = model_fit.loop_gain(corner, "ref_loop", loop_deck(corner, cell))
    vsw, = model_fit.needed(figures, ["vsw_mv"], "ref_loop")

    model_fit.run_deck(corner.folder, "ref_sweep", sweep_deck(corner, cell))
    gate, (returned,) = read_wrdata(corner.folder / "sweep.dat", 1)
    if len(gate) < 100:
        raise DataError(f"the gate sweep wrote {len(gate)} points")
    signs = np.sign(returned)
    crossings = int(np.count_nonzero(signs[1:] != signs[:-1]))
    model_fit.report({
        "vsw_mv": vsw,
        "ref_loop_gain_db": 20 * math.log10(abs(loop[0])),
        "ref_ugf_mhz": unity / 1e6,
        "ref_pm_deg": margin,
        "ref_operating_points": crossings,
    })


if __name__ == "__main__":
    model_fit.run_bench("ref_loop", main)
