#!/usr/bin/env python3
"""Write the model header of one corner of signoff/dasla.limits.toml for plain ngspice runs."""
import argparse
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RESCAP = {"high": "res_high__cap_high", "low": "res_low__cap_low", None: "res_typical__cap_typical"}
PARAMETERS = {"high": "high", "low": "low", None: "nom"}


def header(corner, pdk_root):
    combined = f"{pdk_root}/sky130A/libs.tech/combined"
    process = corner["process"]
    spread = corner.get("res")
    lines = [
        f"* corner {corner['name']}, written by benches/corner_header.py from signoff/dasla.limits.toml",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
    ]
    for name in (f"parameters_fet_{process}", f"parameters_res_{PARAMETERS[spread]}",
                 f"parameters_cap_{PARAMETERS[spread]}", "models_global", "models_fet", "models_bjt",
                 "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {combined}/continuous/{name}.spice")
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/{RESCAP[spread]}.spice",
        f".include {combined}/rescap/{RESCAP[spread]}__lin.spice",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("output", type=Path)
    args = parser.parse_args()

    limits = tomllib.loads((ROOT / "signoff/dasla.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    if args.corner not in corners:
        sys.exit(f"corner_header: no corner {args.corner!r}; known: {', '.join(corners)}")
    args.output.write_text(header(corners[args.corner], os.environ.get("PDK_ROOT", "/opt/pdk")))


if __name__ == "__main__":
    main()
