#!/usr/bin/env python3
"""Detector study: flip code of the mirror loop over process, resistors, supply and temperature.

Each condition is one ngspice run of the detector's own cells. The loop is opened at the
gates of its output mirror, and the highest I0 that still leaves a crossing on the holding
side is found by bisection. The DAC's LSB comes from an operating point at code 16, so the
flip code is the flip current over the LSB.
"""

import argparse
import concurrent.futures
import csv
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ["det_bias", "det_follower", "idac5", "det_loop"]
CODE_MAX = 31
COLUMNS = ["process", "res", "vdd", "temp", "sample", "code", "flip", "i_flip_ua", "i_lsb_ua"]

# res and cap move together, as in the project's corners
PROCESS_RES = [("ss", "high"), ("ss", "nom"), ("tt", "nom"), ("ff", "low"), ("ff", "nom"),
               ("sf", "nom"), ("fs", "nom")]
TEMPS = [-40, 27, 105]
SUPPLIES = [1.62, 1.98]
MISMATCH_SEEDS = range(1, 11)
BISECTION_STEPS = 10

RESCAP = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}
FIGURE = re.compile(r"^\s*([A-Za-z_]+)\s*=\s*(\S+)\s*$")


class StudyError(RuntimeError):
    pass


def kit_root():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise StudyError("PDK_ROOT is not set")
    return pathlib.Path(pdk) / "sky130A"


def model_header(kit, process, res, mismatch):
    """The lines of the kit's .lib section for this process, with its own res and cap files."""
    combined = kit / "libs.tech" / "combined"
    level = "nom" if res == "nom" else res
    lines = [f".param MC_MM_SWITCH={1 if mismatch else 0}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in (f"parameters_fet_{process}", f"parameters_res_{level}", f"parameters_cap_{level}",
                 "models_global", "models_fet", "models_bjt", "models_diodes",
                 "models_resistors", "models_capacitors"):
        lines.append(f".include {combined}/continuous/{name}.spice")
    lines.append(f".include {combined}/corners/{process}.spice")
    lines.append(f".include {combined}/corners/{process}/specialized_cells.spice")
    lines.append(f".include {combined}/rescap/{RESCAP[res]}.spice")
    lines.append(f".include {combined}/rescap/{RESCAP[res]}__lin.spice")
    return lines


def open_loop(text):
    """det_loop with the gates of its output mirror brought out as port BX."""
    opened, count = re.subn(r"^(Xnout\d+ I0) B RD", r"\1 BX RD", text, flags=re.M)
    if count == 0:
        raise StudyError("det_loop has no output mirror devices named Xnout")
    header = ".subckt det_loop EN KICK VG I0 HOLD VDD VSS"
    if header not in opened:
        raise StudyError("det_loop ports have changed")
    return opened.replace(header, ".subckt det_loop_open EN KICK VG I0 HOLD VDD VSS BX").replace(
        ".ends det_loop", ".ends det_loop_open")


def deck(kit, process, res, vdd, temp, seed=None):
    lines = [f"* detector study {process} res {res} {vdd} V {temp} C"]
    lines += model_header(kit, process, res, seed is not None)
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(f".include {kit}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    for cell in CELLS[:3]:
        lines.append(f".include {ROOT}/circuits/{cell}.sp")
    lines.append(open_loop((ROOT / "circuits" / "det_loop.sp").read_text()))
    high = vdd
    lines += [f".temp {temp}", f"Vsup vdd 0 {vdd}",
              "Xbias vdd nb vdd 0 det_bias",
              "Xfollower vdd nb vg vdd 0 det_follower",
              f"Xdac 0 0 0 0 vdd vg dacout vdd 0 idac5",
              f"Vdac dacout 0 {vdd - 0.9:.3f}",
              "Xloop vdd 0 vg a hold vdd 0 bx det_loop_open",
              "Vbx bx 0 0.5",
              "Ii0 vdd a 0",
              ".control",
              "set num_threads=1",
              "op",
              "let ilsb = i(vdac) / 16",
              "echo ILSB = $&ilsb",
              "set lo = 0",
              "let hi = 32 * ilsb",
              'set hi = "$&hi"']
    # one sweep of the open loop per step; a crossing on the holding side
    # above the zero-current floor of B means that the loop can hold
    sweep = [f"dc Vbx 0.2 {high - 0.35:.3f} 4m",
             "let gap = v(xloop.b) - v(bx)",
             "let floorb = v(xloop.b)[0] + 0.02",
             "let inside = v(bx) gt floorb",
             "let peak = vecmax(gap * inside - 1 + inside)"]
    lines += ["alter Ii0 dc=$hi"] + sweep + [
        "if peak > 0", "echo RAIL = 1", "else", "echo RAIL = 0", "end",
        f"repeat {BISECTION_STEPS}",
        "let mid = ($lo + $hi) / 2",
        'set mid = "$&mid"',
        "alter Ii0 dc=$mid"] + sweep + [
        "if peak > 0", "set lo = $mid", "else", "set hi = $mid", "end",
        "end",
        "let iflip = ($lo + $hi) / 2",
        "echo IFLIP = $&iflip",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_figures(text):
    """Figures printed as NAME = number; a garbled number is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or not match.group(1).isupper():
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise StudyError(f"garbled figure in line {line.strip()!r}") from error
    return figures


def flip_code(i_flip, i_lsb, rail=False):
    """Highest code whose I0 is still below the flip current, and the fractional flip point."""
    if not (i_lsb > 0 and math.isfinite(i_lsb)):
        raise StudyError(f"LSB current {i_lsb} is not a positive number")
    if not (i_flip >= 0 and math.isfinite(i_flip)):
        raise StudyError(f"flip current {i_flip} is not a number")
    if rail:
        return CODE_MAX, math.inf
    flip = i_flip / i_lsb
    return min(CODE_MAX, max(0, math.floor(flip))), flip


def run(condition, kit, workdir):
    process, res, vdd, temp, seed = condition
    name = f"{process}_{res}_{vdd}_{temp}_{seed if seed is not None else 'corner'}"
    path = pathlib.Path(workdir) / f"{name}.sp"
    path.write_text(deck(kit, process, res, vdd, temp, seed))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=workdir, check=False)
    figures = parse_figures(result.stdout)
    missing = [key for key in ("ILSB", "IFLIP", "RAIL") if key not in figures]
    if result.returncode != 0 or missing:
        raise StudyError(f"{name}: ngspice exit {result.returncode}, missing {missing}")
    code, flip = flip_code(figures["IFLIP"], figures["ILSB"], figures["RAIL"] > 0)
    return {"process": process, "res": res, "vdd": vdd, "temp": temp,
            "sample": "" if seed is None else seed, "code": code,
            "flip": "rail" if math.isinf(flip) else f"{flip:.2f}",
            "i_flip_ua": f"{figures['IFLIP'] * 1e6:.3f}", "i_lsb_ua": f"{figures['ILSB'] * 1e6:.4f}"}


def conditions(with_corners=True, with_mismatch=True):
    found = []
    if with_corners:
        found += [(process, res, vdd, temp, None) for process, res in PROCESS_RES
                  for temp in TEMPS for vdd in SUPPLIES]
    if with_mismatch:
        found += [("tt", "nom", 1.8, 27, seed) for seed in MISMATCH_SEEDS]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--output", default=str(ROOT / "tools" / "detector_study.csv"))
    parser.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs, at most 2")
    parser.add_argument("--no-mismatch", action="store_true")
    parser.add_argument("--no-corners", action="store_true")
    args = parser.parse_args(argv)
    jobs = max(1, min(args.jobs, 2))
    kit = kit_root()
    todo = conditions(not args.no_corners, not args.no_mismatch)
    with tempfile.TemporaryDirectory(prefix="detector_study_") as workdir:
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
            rows = list(pool.map(lambda condition: run(condition, kit, workdir), todo))
    command = "python3 tools/detector_study.py " + " ".join(argv if argv is not None else sys.argv[1:])
    with open(args.output, "w", newline="") as handle:
        handle.write(f"# generated by tools/detector_study.py ({command.strip()}), schematic, "
                     "kit models with their own res and cap files\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(",".join(str(row[column]) for column in COLUMNS))


if __name__ == "__main__":
    main()
