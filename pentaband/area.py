# ----------------------------------------------------------------------
# area.py   Area estimate of a schematic cell from its devices
# ----------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

# Drawn area over device area: MOS (W times L plus its diffusions) with contacts, wells and wiring,
# a MIM with its spacing, a res_high_po with its heads and implant keep-out. These are rules of
# thumb, and the drawn ring core came out at 2.2 times its own estimate, so the figures are floors.
MOS_FACTOR = 4.0
MIM_FACTOR = 1.3
RES_FACTOR = 2.0
CELL_FACTOR = 1.2

LEF = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"


class AreaError(RuntimeError):
    pass


def cell_sizes(lef_text):
    """Standard cell footprints in um2 by name, from a LEF's MACRO and SIZE lines."""
    sizes = {}
    for match in re.finditer(r"(?ms)^MACRO\s+(\S+)(.*?)^END\s+\1", lef_text):
        size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match[2])
        if size:
            sizes[match[1].lower()] = float(size[1]) * float(size[2])
    if not sizes:
        raise AreaError("the LEF holds no cell sizes")
    return sizes


def _value(params, name, default=None):
    if name in params:
        return float(params[name])
    if default is None:
        raise AreaError(f"no {name}")
    return default


def estimate(netlist, sizes):
    """Estimated drawn area in um2 of each subcircuit of a netlist, by device kind, with the kinds'
    factors above; a device line the estimate does not know raises AreaError."""
    text = re.sub(r"\n\+", " ", netlist)
    areas = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b", text):
        name = match[1].lower()
        parts = {"mos": 0.0, "mim": 0.0, "res": 0.0, "cells": 0.0}
        for line in match[0].split("\n")[1:]:
            line = line.split("$")[0].strip()
            if not line or line.startswith("*") or line.startswith("."):
                continue
            words = line.split()
            if words[0][0].lower() == "c":
                continue  # estimated wire loads
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            model = next((word.lower() for word in words[1:] if "=" not in word and word.lower().startswith("sky130")), None)
            if model is None:
                if words[0][0].lower() == "x":
                    continue  # another cell of the netlist, counted on its own
                raise AreaError(f"{name}: unread device line '{line}'")
            count = _value(params, "m", 1.0) * _value(params, "mult", 1.0)
            if "fet" in model:
                width, length = _value(params, "w"), _value(params, "l")
                parts["mos"] += count * width * (length + 0.5)
            elif "cap_mim" in model:
                parts["mim"] += count * _value(params, "w") * _value(params, "l")
            elif "res_" in model:
                fixed = re.search(r"_(\d)p(\d+)$", model)
                width = float(f"{fixed[1]}.{fixed[2]}") if fixed else _value(params, "w")
                parts["res"] += count * width * _value(params, "l")
            elif model in sizes:
                parts["cells"] += count * sizes[model]
            else:
                raise AreaError(f"{name}: no area for {model}")
        areas[name] = (MOS_FACTOR * parts["mos"] + MIM_FACTOR * parts["mim"] + RES_FACTOR * parts["res"]
                       + CELL_FACTOR * parts["cells"])
    if not areas:
        raise AreaError("no subcircuit")
    return areas


def main(paths):
    lef = Path(os.path.expandvars(LEF))
    if not lef.exists():
        raise AreaError(f"{lef} is missing")
    sizes = cell_sizes(lef.read_text())
    for path in paths:
        for name, area in estimate(Path(path).read_text(), sizes).items():
            print(f"{name:12s} {area:10.0f} um2")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        sys.exit(1)
