#!/usr/bin/env python3
"""logic: cal_ctrl's self-checking bench and reset test in Icarus. Prints failures and reset_unknowns."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/cal_ctrl.sv", "rtl/refresh_table.sv"]

# bench top, its figure, the line that ends a complete run
BENCHES = [
    ("logic_tb", "failures", "logic_tb: end"),
    ("logic_reset_tb", "reset_unknowns", "logic_reset_tb: end"),
]


class BenchError(Exception):
    pass


def figure(text, name, end):
    """The count printed as `name = N` exactly once, in a log that reached its end line."""
    if not any(line.strip() == end for line in text.splitlines()):
        raise BenchError(f"the run did not reach '{end}'")
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} lines of {name}, not one")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise BenchError(f"garbled figure line: {lines[0]!r}")
    return int(match[1])


def run(command, log):
    # from the root, where the benches' include paths start
    try:
        done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              errors="replace", stdin=subprocess.DEVNULL)
    except OSError as error:
        raise BenchError(f"cannot run {command[0]}: {error}") from None
    log.write_text(done.stdout)
    if done.returncode:
        raise BenchError(f"{command[0]} exited with {done.returncode}, see {log}")
    return done.stdout


def bench(top, name, end, folder):
    compiled = folder / f"{top}.vvp"
    run([os.environ.get("IVERILOG", "iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(compiled),
         f"benches/{top}.sv", *SOURCES], folder / f"{top}.compile.log")
    text = run([os.environ.get("VVP", "vvp"), "-n", str(compiled)], folder / f"{top}.log")
    return figure(text, name, end)


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("SIGNOFF_DIR is not set; run this through signoff")
        folder = Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        figures = [(name, bench(top, name, end, folder)) for top, name, end in BENCHES]
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
