"""Small-signal runs with the poly resistor bodies that extraction leaves out.

Magic extracts the contact heads of a res_generic_po but not its body, and the
kit's model has none either. This reruns a signoff run (of the ac or node_caps
bench) with half of each body's capacitance to vss at each end of every
resistor in the named extracted cells, and prints its figures before and after.
"""
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

# Body over field, Magic's sky130A poly values
AREA_F_PER_UM2 = 0.106e-15
EDGE_F_PER_UM = 0.016e-15

RESISTOR = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__res_generic_po\s+(.*)$", re.I)
SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)", re.I)
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class BodyError(RuntimeError):
    pass


def body_capacitance(width_um, length_um):
    """Whole body of a W x L um resistor over field, in farads."""
    return AREA_F_PER_UM2 * width_um * length_um + EDGE_F_PER_UM * 2 * (width_um + length_um)


def add_bodies(netlist, cells):
    """Return the netlist with half of each body at each end, and the capacitance added per cell."""
    lines = netlist.splitlines()
    out = []
    added = {}
    cell = None
    ground = None
    for line in lines:
        head = line.split()
        if head and head[0].lower() == ".subckt":
            cell = head[1] if head[1] in cells else None
            if cell:
                ground = next((port for port in head[2:] if port.lower() == "vss"), None)
                if ground is None:
                    raise BodyError(f"{cell}: no vss port to hang the bodies on")
                added[cell] = 0.0
        elif head and head[0].lower() == ".ends" and cell:
            cell = None
        out.append(line)
        match = RESISTOR.match(line) if cell else None
        if match:
            name, node_a, node_b, rest = match.groups()
            size = {key.lower(): float(value) for key, value in SIZE.findall(rest)}
            if set(size) != {"w", "l"}:
                raise BodyError(f"{cell}: {name} has no w and l: {line}")
            half = body_capacitance(size["w"], size["l"]) / 2
            out.append(f"Cbody_{name}_a {node_a} {ground} {half:.4e}")
            out.append(f"Cbody_{name}_b {node_b} {ground} {half:.4e}")
            added[cell] += 2 * half
    missing = [name for name in cells if name not in added]
    if missing:
        raise BodyError(f"no subcircuit {', '.join(missing)} in the netlist")
    return "\n".join(out) + "\n", added


def run(folder, names):
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    figures = {name: float(value) for name, value in FIGURE.findall(output)}
    missing = [name for name in names if name not in figures]
    if result.returncode != 0 or missing:
        raise BodyError(f"{folder}: ngspice exit {result.returncode}, no {' '.join(missing)}\n{output[-1500:]}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder of a signoff run (run.sp, cells.spice)")
    parser.add_argument("out", type=Path, help="work folder, emptied first")
    parser.add_argument("--cells", nargs="+", default=["dasla_driver"], help="extracted cells")
    parser.add_argument("--figures", nargs="+", default=["gain_db", "bw_ghz"], help="figures to compare")
    args = parser.parse_args()

    if not (args.run / "run.sp").is_file() or not (args.run / "cells.spice").is_file():
        raise BodyError(f"{args.run}: no run.sp and cells.spice")
    shutil.rmtree(args.out, ignore_errors=True)
    base = args.out / "without"
    bodies = args.out / "with"
    shutil.copytree(args.run, base)
    shutil.copytree(args.run, bodies)
    netlist, added = add_bodies((bodies / "cells.spice").read_text(), args.cells)
    (bodies / "cells.spice").write_text(netlist)

    before = run(base, args.figures)
    after = run(bodies, args.figures)
    for cell, farads in added.items():
        print(f"{cell}: {farads * 1e15:.1f} fF of resistor body added")
    for name in args.figures:
        print(f"{name}: {before[name]:.4g} without bodies, {after[name]:.4g} with bodies")


if __name__ == "__main__":
    try:
        main()
    except BodyError as error:
        sys.exit(f"bodies: {error}")
