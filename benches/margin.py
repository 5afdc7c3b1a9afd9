#!/usr/bin/env python3
"""margin: runs benches/margin.sp, or the deck given as its argument (benches/hold_disturbed.sp), with
the write devices of row 5, columns 0 and 1, found by name.

A signoff command bench. In the schematic the write device of a cell is xcell_rR_cC.xwrite; in an
extracted array it is one of the flat X devices, the pfet whose gate is WWL5 and whose drain or
source is the cell's storage node. The deck's figures are printed as the deck printed them.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PFET = "msky130_fd_pr__pfet_01v8"


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff")
    return value


def array_text(netlist):
    """The body of gc_array in the netlist, or None where the netlist leaves it to the decks."""
    found = re.search(r"(?ims)^\.subckt\s+gc_array\b.*?^\.ends", netlist)
    return found[0] if found else None


def write_device(array, row, column):
    """ngspice name of the write pfet of one cell."""
    if array is None or re.search(rf"(?im)^x\S*\s.*\bgc_bitcell\s*$", array):
        return f"m.xmem.xarray.xcell_r{row}_c{column}.xwrite.{PFET}"
    node = f"sn_r{row}_c{column}"
    names = []
    for line in array.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[5].lower() != "sky130_fd_pr__pfet_01v8":
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        if gate == f"wwl{row}" and node in (drain, source):
            names.append(words[0].lower())
    if len(names) != 1:
        raise BenchError(f"{len(names)} pfets gated by WWL{row} touch {node} in the extracted gc_array, not one")
    return f"m.xmem.xarray.{names[0]}.{PFET}"


def main(arguments):
    try:
        if len(arguments) > 1:
            raise BenchError(f"one deck at most, not {len(arguments)}: {' '.join(arguments)}")
        source = ROOT / (arguments[0] if arguments else "benches/margin.sp")
        if source.suffix != ".sp":
            raise BenchError(f"{source} is not an ngspice deck (.sp)")
        folder = Path(environment("SIGNOFF_DIR"))
        header = Path(environment("SIGNOFF_HEADER")).read_text()
        netlist_path = environment("SIGNOFF_NETLIST")
        array = array_text(Path(netlist_path).read_text())
        body = source.read_text()
        body = body.replace("@LEAKY_DEVICE", "@" + write_device(array, 5, 0))
        body = body.replace("@WEAK_DEVICE", "@" + write_device(array, 5, 1))
        body = body.replace("../circuits/", str(ROOT / "circuits") + "/")
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(header)
        (folder / "bench.spice").write_text(body)
        deck = folder / "run.sp"
        deck.write_text(f"* {source.stem}\n.include header.spice\n.include {netlist_path}\n.include bench.spice\n.end\n")
        log = folder / f"{source.stem}.log"
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL)
        text = log.read_text(errors="replace")
        bad = [line for line in text.splitlines() if re.match(r"(?i)^\s*(error|fatal)\b", line)]
        if done.returncode or bad:
            raise BenchError(f"ngspice failed in {folder}: {(bad or [f'exit {done.returncode}'])[0]}")
    except (BenchError, OSError) as error:
        print(f"margin: {error}", file=sys.stderr)
        return 1
    for line in text.splitlines():
        if re.match(r"^[a-z_0-9]+ = -?[0-9.]+(e[-+]?\d+)?\s*$", line):
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
