#!/usr/bin/env python3
"""Area of the macro's blocks: drawn ones from their layout, the others estimated from the netlists.

    python3 tools/area_estimate.py [--drawn gc_array=1090.6 --drawn sense_column=157.9] [--logic UM2]

A drawn block takes the area given with --drawn (signoff's CELL.area_um2). An undrawn block is
estimated from its own netlist as the sum of its kit standard cells' LEF areas, its MIM capacitors'
plate areas, and a footprint for each other kit device, (W + 0.6 um) x (L + 1.0 um) for a MOS
device (contacted diffusion on both sides) and the body for a resistor, times a wiring factor. The
factor is taken from the two drawn blocks: the dense bitcell (gc_array over 272 cells' footprints)
gives the low estimate and the sense column (its area less its kit cells, over its footprints)
the high one.
"""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEF = Path("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")
KIT_CELL = "sky130_fd_sc_hd__"
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
MIM = re.compile(r"sky130_fd_pr__cap_mim_\w+")
RESISTOR = re.compile(r"sky130_fd_pr__res_\w+")
SPARSE_CELL = "sense_column"
DENSE_CELL = "gc_array"
ARRAY_CELLS = 16 * 17
GATE_EXTRA_W = 0.6
GATE_EXTRA_L = 1.0


class AreaError(Exception):
    pass


def lef_areas(pdk_root):
    path = Path(pdk_root) / LEF
    if not path.is_file():
        raise AreaError(f"no standard-cell LEF at {path}")
    areas, name = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["MACRO"]:
            name = words[1]
        elif words[:1] == ["SIZE"] and name:
            areas[name] = float(words[1]) * float(words[3])
    if not areas:
        raise AreaError(f"{path}: no MACRO SIZE found")
    return areas


# ngspice ends a line's netlist at ';' or at a '$' that follows white space
INLINE_COMMENT = re.compile(r";|\s\$")


def parameters(words):
    found = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            found[key.lower()] = value
    return found


def value(text, where):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([unm]?)", text)
    if not match:
        raise AreaError(f"{where}: size '{text}' does not parse")
    return float(match[1]) * scale.get(match[2], 1.0)


def subcircuits(paths):
    """Each subckt's instances as (model, parameters) with continuation lines joined."""
    blocks = {}
    for path in paths:
        lines = []
        for line in path.read_text().splitlines():
            line = INLINE_COMMENT.split(line, maxsplit=1)[0]
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = words[1]
                blocks[current] = []
            elif head == ".ends":
                current = None
            elif current and head[0] == "x":
                names = [word for word in words[1:] if "=" not in word]
                blocks[current].append((names[-1], parameters(words[1:]), f"{path.name}: {words[0]}"))
    return blocks


def own_area(instances, cells):
    """Kit cells, MIM plates and device area (gate W x L, resistor bodies), and child blocks."""
    kit, mim, devices, children = 0.0, 0.0, 0.0, Counter()
    for model, params, where in instances:
        count = float(params.get("mult", 1)) * float(params.get("m", 1))
        if model.startswith(KIT_CELL):
            if model not in cells:
                raise AreaError(f"{where}: {model} has no LEF size")
            kit += cells[model] * count
        elif MIM.fullmatch(model):
            mim += value(params["w"], where) * value(params["l"], where) * count
        elif MOS.fullmatch(model) or RESISTOR.fullmatch(model):
            if "w" not in params or "l" not in params:
                raise AreaError(f"{where}: {model} has no w or l")
            width, length = value(params["w"], where), value(params["l"], where)
            if MOS.fullmatch(model):
                width, length = width + GATE_EXTRA_W, length + GATE_EXTRA_L
            devices += width * length * count
        else:
            children[model] += 1
    return kit, mim, devices, children


def estimate(top, blocks, cells, drawn, factor, table, memo):
    if top in memo:
        return memo[top]
    if top in drawn:
        memo[top] = drawn[top]
        return drawn[top]
    if top not in blocks:
        raise AreaError(f"subcircuit {top} is in no netlist")
    kit, mim, devices, children = own_area(blocks[top], cells)
    area = kit + mim + devices * factor
    for child, count in children.items():
        area += count * estimate(child, blocks, cells, drawn, factor, table, memo)
    memo[top] = area
    table.append((top, kit, mim, devices, area))
    return area


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--drawn", action="append", default=[], help="CELL=UM2 of a drawn block")
    parser.add_argument("--logic", type=float, help="core area of the routed calibration logic (um2)")
    parser.add_argument("--pdk-root", default=None)
    args = parser.parse_args(argv)

    import os
    pdk_root = args.pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise AreaError("PDK_ROOT is not set")
    drawn = {}
    for item in args.drawn:
        name, _, area = item.partition("=")
        try:
            drawn[name] = float(area)
        except ValueError:
            raise AreaError(f"--drawn {item}: not CELL=UM2") from None
    for cell in (SPARSE_CELL, DENSE_CELL):
        if cell not in drawn:
            raise AreaError(f"--drawn {cell}=UM2 is needed for the wiring factor")

    cells = lef_areas(pdk_root)
    blocks = subcircuits(sorted((ROOT / "circuits").glob("*.sp")))
    kit, mim, devices, children = own_area(blocks[SPARSE_CELL], cells)
    if children or devices <= 0:
        raise AreaError(f"{SPARSE_CELL} must hold only kit devices and cells")
    high = (drawn[SPARSE_CELL] - kit - mim) / devices
    _, _, cell_devices, _ = own_area(blocks["gc_bitcell"], cells)
    low = drawn[DENSE_CELL] / (ARRAY_CELLS * cell_devices)

    results = {}
    for name, factor in (("low", low), ("high", high)):
        table, memo = [], {}
        total = estimate("rasp_keeper", blocks, cells, drawn, factor, table, memo)
        results[name] = (factor, table, total)
    print(f"wiring factor {low:.2f} ({DENSE_CELL}) to {high:.2f} ({SPARSE_CELL})")
    print(f"{'block':16} {'kit cells':>10} {'MIM':>8} {'footprint':>10} {'low':>9} {'high':>9}  (um2, one instance)")
    for (name, kit, mim, devices, area), (_, _, _, _, area_high) in zip(results["low"][1], results["high"][1]):
        print(f"{name:16} {kit:10.1f} {mim:8.1f} {devices:10.1f} {area:9.0f} {area_high:9.0f}")
    for name, area in sorted(drawn.items()):
        print(f"{name:16} drawn {area:.1f}")
    low_total, high_total = results["low"][2], results["high"][2]
    print(f"analog top (rasp_keeper) {low_total:.0f} to {high_total:.0f} um2")
    if args.logic is not None:
        print(f"with the calibration logic {low_total + args.logic:.0f} to {high_total + args.logic:.0f} um2")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (AreaError, KeyError) as error:
        sys.exit(f"area_estimate: {error}")
