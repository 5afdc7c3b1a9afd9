#!/usr/bin/env python3
"""coldcal: calibrate at -40 C, then hold and read at the corner's own (hot) temperature.

A signoff command bench. The first run is the detector bench at -40 C, whose calibration gives a
code and an interval. The second is the whole-macro bench at the corner's temperature, with every
hold set to the interval found cold. Prints bit_errors, sense_margin_mv (every SAE edge, each after
a hold of the cold interval), cold_code, cold_interval_us and hot_code.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from bit_errors import MeasureError, checkerboard, count_bit_errors, supply  # noqa: E402
from macro_post import sae_words  # noqa: E402
from sense_margin import worst_margin_mv  # noqa: E402

COLD_C = -40
PERIOD_US = 0.02


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff")
    return value


def cold_header(text):
    lines = text.split("\n")
    found = [index for index, line in enumerate(lines) if re.match(r"(?i)^\.temp\s", line)]
    if len(found) != 1:
        raise BenchError(f"the header has {len(found)} .temp lines, not one")
    lines[found[0]] = f".temp {COLD_C}"
    return "\n".join(lines)


def deck(folder, title, header, netlist, bench, vvp, plusargs=()):
    """A run deck: header, the cells, then the bench with its d_cosim file linked into the folder.

    ngspice lowers the case of paths in sim_args, so the compiled logic is linked in under a plain name.
    """
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "logic.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build" / "cosim" / vvp)
    text = re.sub(r"(?m)^\.include\s+(\w+\.inc)\s*$", lambda match: (ROOT / "benches" / match[1]).read_text(),
                  (ROOT / "benches" / bench).read_text())
    arguments = " ".join(f'"{word}"' for word in ["./logic.vvp", *plusargs])
    text, count = re.subn(r'sim_args=\["\$ROOT/build/cosim/[\w.]+"\]', f"sim_args=[{arguments}]", text)
    if count != 1:
        raise BenchError(f"benches/{bench} and its fragments have {count} d_cosim sim_args to point at the logic, not one")
    (folder / "header.spice").write_text(header)
    (folder / "bench.spice").write_text(text.replace("../circuits/", str(ROOT / "circuits") + "/"))
    (folder / "run.sp").write_text(f"* {title}\n.include header.spice\n.include {netlist}\n.include bench.spice\n.end\n")
    return folder / "run.sp"


def simulate(path):
    log = path.with_suffix(".log")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    bad = [line for line in text.split("\n") if re.match(r"(?i)^\s*(error|fatal)\b", line) and "measure" not in line.lower()]
    if done.returncode or bad:
        raise BenchError(f"ngspice failed in {path.parent}: {(bad or [f'exit {done.returncode}'])[0]}")
    return text


def number(text, name, where):
    found = re.findall(rf"(?m)^{name} = (-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"{where}: expected one line '{name} = N', found {len(found)}")
    return float(found[0])


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = Path(environment("SIGNOFF_HEADER")).read_text()
        netlist = environment("SIGNOFF_NETLIST")
        vdd = supply(None)

        cold = simulate(deck(folder / "cold", "coldcal: calibration at -40 C", cold_header(header), netlist,
                             "detector.sp", "detector_tb.vvp"))
        cold_code = number(cold, "code", "cold calibration")
        cold_cycles = int(number(cold, "interval_cycles", "cold calibration"))

        hot = simulate(deck(folder / "hot", "coldcal: hold and read hot with the cold interval", header, netlist,
                            "macro.sp", "macro_tb.vvp", [f"+hold_cycles={cold_cycles}"]))
        hot_code = number(hot, "code", "hot run")
        errors = count_bit_errors(folder / "hot" / "macro_q.txt", checkerboard(), vdd)
        margin = worst_margin_mv(folder / "hot" / "macro_rbl.txt", sae_words(), vdd, ":")
    except (BenchError, MeasureError, OSError) as error:
        print(f"coldcal: {error}", file=sys.stderr)
        return 1
    print(f"bit_errors = {errors}")
    print(f"sense_margin_mv = {margin:.2f}")
    print(f"cold_code = {cold_code:g}")
    print(f"cold_interval_us = {cold_cycles * PERIOD_US:.4g}")
    print(f"hot_code = {hot_code:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
