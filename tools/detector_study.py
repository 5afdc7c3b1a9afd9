#!/usr/bin/env python3
"""Detector study: flip code of the mirror loop over process, resistors, supply, temperature and mismatch.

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
import statistics
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
CELLS = ["det_bias", "det_follower", "idac5", "det_loop"]
CODE_MAX = 31
COLUMNS = ["process", "res", "vdd", "temp", "sample", "code", "flip", "i_flip_ua", "i_lsb_ua"]
MAX_JOBS = 3

# res and cap move together, as in the project's corners
PROCESS_RES = [("ss", "high"), ("ss", "nom"), ("tt", "nom"), ("ff", "low"), ("ff", "nom"),
               ("sf", "nom"), ("fs", "nom")]
TEMPS = [-40, -10, 27, 60, 105]
SUPPLIES = [1.62, 1.98]
MISMATCH_SEEDS = range(1, 13)
BISECTION_STEPS = 15

# Matched groups of the sensitivity run, as instance names in each cell. A device of no
# group keeps no mismatch there.
GROUPS = {
    "sense": [("det_loop", r"Xsense\d+")],
    "reference": [("det_loop", r"Xref\d+")],
    "loop_mirror": [("det_loop", r"Xn(in|out\d+)")],
    "resistors": [("det_loop", r"Xrd\d+_\d+"), ("det_bias", r"Xrs\d+_\d+")],
    "bias_core": [("det_bias", r"Xn(1|2_\d+)")],
    "bias_feed": [("det_bias", r"Xpa\d+")],
    "vg_diode": [("det_bias", r"Xpb\d+")],
    "dac_msb": [("idac5", r"Xu4_\d+")],
    "dac_lsbs": [("idac5", r"Xu[0-3]_\d+")],
    "dac_offset": [("idac5", r"X(off\d+|sdiode|ssink)")],
}
SENSITIVITY_SEEDS = range(101, 121)

RESCAP = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}
FIGURES = ("ILSB", "IOFF", "ILOW", "IFLIP", "RAIL")
FIGURE = re.compile(r"^\s*([A-Za-z_]+)\s*=\s*(\S+)\s*$")
DEVICE = re.compile(r"^(X\S+)\s.*\ssky130_fd_pr__(pfet_01v8|nfet_01v8|res_high_po)\s", re.M)
PFET = "sky130_fd_pr__pfet_01v8"


class StudyError(RuntimeError):
    pass


def kit_root():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise StudyError("PDK_ROOT is not set")
    return pathlib.Path(pdk) / "sky130A"


def split_parameters(kit, process):
    """Typical fet parameters with one device type's own taken from a corner: "ss/p" moves only
    the pfet_01v8 parameters to ss, "ss/n" only the nfet_01v8 ones; what both share stays typical."""
    corner, _, kind = process.partition("/")
    if kind not in ("p", "n"):
        raise StudyError(f"process {process!r}: a split corner ends in /p or /n")
    folder = kit / "libs.tech" / "combined" / "continuous"
    moved = {}
    for line in (folder / f"parameters_fet_{corner}.spice").read_text().splitlines():
        match = re.match(r"\.param\s+(\S+)\s*=", line)
        if match and f"{'pfet' if kind == 'p' else 'nfet'}_01v8" in match[1]:
            moved[match[1]] = line
    if not moved:
        raise StudyError(f"parameters_fet_{corner}.spice has no {kind}fet parameters")
    lines = []
    for line in (folder / "parameters_fet_tt.spice").read_text().splitlines():
        match = re.match(r"\.param\s+(\S+)\s*=", line)
        lines.append(moved.get(match[1], line) if match else line)
    return lines


def model_header(kit, process, res, mismatch):
    """The lines of the kit's .lib section for this process, with its own res and cap files."""
    combined = kit / "libs.tech" / "combined"
    level = "nom" if res == "nom" else res
    lines = [f".param MC_MM_SWITCH={1 if mismatch else 0}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    if "/" in process:
        lines += split_parameters(kit, process)
        process = "tt"
    else:
        lines.append(f".include {combined}/continuous/parameters_fet_{process}.spice")
    for name in (f"parameters_res_{level}", f"parameters_cap_{level}",
                 "models_global", "models_fet", "models_bjt", "models_diodes",
                 "models_resistors", "models_capacitors"):
        lines.append(f".include {combined}/continuous/{name}.spice")
    lines.append(f".include {combined}/corners/{process}.spice")
    lines.append(f".include {combined}/corners/{process}/specialized_cells.spice")
    lines.append(f".include {combined}/rescap/{RESCAP[res]}.spice")
    lines.append(f".include {combined}/rescap/{RESCAP[res]}__lin.spice")
    return lines


def shifted_pfet(kit, name, shift_mv):
    """The kit's pfet_01v8 as a subcircuit NAME whose threshold is shift_mv higher at every size.

    A pmos delvto lowers |Vt|, so the shift enters with a minus sign.
    """
    text = (kit / "libs.tech" / "combined" / "continuous" / "models_fet.spice").read_text()
    match = re.search(rf"^\.subckt\s+{PFET}\s+d g s b\s+mult=1\s*$(.*?)^\.ends {PFET}\s*$", text, re.S | re.M)
    if not match:
        raise StudyError(f"the kit's model file has no subcircuit {PFET}")
    body, count = re.subn(r"^(\+ delvto = \{)(.*)\}\s*$", rf"\1\2+({-shift_mv * 1e-3:.6g})}}", match[1], flags=re.M)
    if count != 1:
        raise StudyError(f"{PFET} in the kit has {count} delvto lines, expected one")
    return f".subckt {name} d g s b mult=1{body}.ends {name}\n"


def devices(text):
    """Instance names of the kit transistors and resistors in a cell."""
    return DEVICE.findall(text)


def keep_mismatch(text, pattern):
    """The cell with mismatch taken off every device whose name does not match pattern.

    The kit divides each draw by sqrt(w l mult), and mult changes nothing else in these
    models, so a huge mult leaves the device as it is and its draw near zero.
    """
    keep = re.compile(rf"{pattern}$") if pattern else None

    def mark(match):
        line = match[0]
        name = line.split()[0]
        if keep and keep.match(name):
            return line
        return line + " mult=1e12"

    return re.sub(r"^X\S+\s.*\ssky130_fd_pr__(pfet_01v8|nfet_01v8|res_high_po)\s.*$", mark, text, flags=re.M)


def group_patterns(group):
    """{cell: pattern} of a sensitivity group, each pattern found in its cell."""
    if group not in GROUPS:
        raise StudyError(f"unknown group {group!r}; groups are {', '.join(GROUPS)}")
    patterns = {}
    for cell, pattern in GROUPS[group]:
        patterns[cell] = f"{patterns[cell]}|{pattern}" if cell in patterns else pattern
    for cell, pattern in patterns.items():
        names = [name for name, _ in devices((CIRCUITS / f"{cell}.sp").read_text())]
        if not any(re.match(rf"({pattern})$", name) for name in names):
            raise StudyError(f"group {group}: no device of {cell} matches {pattern}")
    return {cell: f"({pattern})" for cell, pattern in patterns.items()}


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


def cell_texts(group=None, sense_shift_mv=0.0, pfet_shift_mv=0.0):
    """The four cells as they go into a deck: mismatch kept in `group` only, shifted pfets renamed."""
    patterns = group_patterns(group) if group else None
    texts = {}
    for cell in CELLS:
        text = (CIRCUITS / f"{cell}.sp").read_text()
        if patterns is not None:
            text = keep_mismatch(text, patterns.get(cell))
        if pfet_shift_mv:
            text = text.replace(f" {PFET} ", f" {PFET}_shifted ")
        if sense_shift_mv and cell == "det_loop":
            text, count = re.subn(rf"^(Xsense\d+ .*) {PFET} ", rf"\1 {PFET}_sense ", text, flags=re.M)
            if count == 0:
                raise StudyError("det_loop has no sensing devices named Xsense")
        texts[cell] = text
    texts["det_loop"] = open_loop(texts["det_loop"])
    return texts


def deck(kit, process, res, vdd, temp, seed=None, group=None, sense_shift_mv=0.0, pfet_shift_mv=0.0):
    lines = [f"* detector study {process} res {res} {vdd} V {temp} C"]
    lines += model_header(kit, process, res, seed is not None)
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(f".include {kit}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    if pfet_shift_mv:
        lines.append(shifted_pfet(kit, f"{PFET}_shifted", pfet_shift_mv))
    if sense_shift_mv:
        lines.append(shifted_pfet(kit, f"{PFET}_sense", sense_shift_mv + pfet_shift_mv))
    texts = cell_texts(group, sense_shift_mv, pfet_shift_mv)
    lines += [texts[cell] for cell in CELLS]
    high = vdd
    lines += [f".temp {temp}", f"Vsup vdd 0 {vdd}",
              "Xbias vdd nb vg vdd 0 det_bias",
              "Xfollower vdd nb vg vdd 0 det_follower",
              "Vc0 c0 0 0", "Vc1 c1 0 0", "Vc2 c2 0 0", "Vc3 c3 0 0", f"Vc4 c4 0 {vdd}",
              "Xdac c0 c1 c2 c3 c4 vg dacout vdd 0 idac5",
              f"Vdac dacout 0 {vdd - 0.9:.3f}",
              "Xloop vdd 0 vg a hold vdd 0 bx det_loop_open",
              "Vbx bx 0 0.5",
              "Ii0 vdd a 0",
              ".control",
              "set num_threads=1",
              "op",
              "let i16 = i(vdac)",
              'set i16 = "$&i16"',
              "alter Vc4 dc=0",
              "op",
              "let ioff = i(vdac)",
              'set ioff = "$&ioff"',
              f"alter Vc0 dc={vdd}", f"alter Vc1 dc={vdd}", f"alter Vc2 dc={vdd}", f"alter Vc3 dc={vdd}",
              "op",
              "let i15 = i(vdac)",
              "let ilsb = ($i16 - $ioff) / 16",
              "echo ILSB = $&ilsb",
              "echo IOFF = $ioff",
              "echo ILOW = $&i15",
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


def flip_code(i_flip, i_lsb, rail=False, i_offset=0.0):
    """Highest code whose I0 is still below the flip current, and the fractional flip point.

    I0 at code c is c LSB plus i_offset, the DAC's output at code 0.
    """
    if not (i_lsb > 0 and math.isfinite(i_lsb)):
        raise StudyError(f"LSB current {i_lsb} is not a positive number")
    if not (i_flip >= 0 and math.isfinite(i_flip)):
        raise StudyError(f"flip current {i_flip} is not a number")
    if rail:
        return CODE_MAX, math.inf
    if not math.isfinite(i_offset):
        raise StudyError(f"DAC offset {i_offset} is not a number")
    flip = (i_flip - i_offset) / i_lsb
    return min(CODE_MAX, max(0, math.floor(flip))), flip


def run(condition, kit, workdir, group=None, sense_shift_mv=0.0, pfet_shift_mv=0.0):
    process, res, vdd, temp, seed = condition
    name = (f"{process.replace('/', '_')}_{res}_{vdd}_{temp}_{seed if seed is not None else 'corner'}"
            f"_{group or 'all'}_{sense_shift_mv:g}_{pfet_shift_mv:g}")
    path = pathlib.Path(workdir) / f"{name}.sp"
    path.write_text(deck(kit, process, res, vdd, temp, seed, group, sense_shift_mv, pfet_shift_mv))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=workdir, check=False)
    figures = parse_figures(result.stdout)
    missing = [key for key in FIGURES if key not in figures]
    if result.returncode != 0 or missing:
        raise StudyError(f"{name}: ngspice exit {result.returncode}, missing {missing}")
    code, flip = flip_code(figures["IFLIP"], figures["ILSB"], figures["RAIL"] > 0, figures["IOFF"])
    return {"process": process, "res": res, "vdd": vdd, "temp": temp,
            "sample": "" if seed is None else seed, "code": code,
            "flip": "rail" if math.isinf(flip) else f"{flip:.2f}",
            "i_flip_ua": f"{figures['IFLIP'] * 1e6:.3f}", "i_lsb_ua": f"{figures['ILSB'] * 1e6:.4f}",
            "dnl_lsb": (figures["ILOW"] - figures["IOFF"]) / figures["ILSB"] - 15}


def conditions(with_corners=True, with_mismatch=True, seeds=MISMATCH_SEEDS):
    """Corners over every temperature and supply, then each mismatch sample as a die over the same."""
    found = []
    if with_corners:
        found += [(process, res, vdd, temp, None) for process, res in PROCESS_RES
                  for temp in TEMPS for vdd in SUPPLIES]
    if with_mismatch:
        found += [("tt", "nom", vdd, temp, seed) for seed in seeds
                  for temp in TEMPS for vdd in SUPPLIES]
    return found


def spread(rows):
    """(mean, sigma, lowest, highest) of the flip points of some rows; a rail is an error."""
    flips = []
    for row in rows:
        if row["flip"] == "rail":
            raise StudyError(f"sample {row['sample']} has its flip at the rail")
        flips.append(float(row["flip"]))
    if len(flips) < 2:
        raise StudyError("a spread needs two or more samples")
    return statistics.fmean(flips), statistics.stdev(flips), min(flips), max(flips)


def read_study(path):
    """Rows of a study CSV, '#' lines skipped; a missing column or a garbled number is an error."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise StudyError(f"{path}: no header")
    reader = csv.DictReader(lines)
    missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
    if missing:
        raise StudyError(f"{path}: missing column(s) {', '.join(missing)}")
    rows = []
    for number, row in enumerate(reader, start=2):
        try:
            flip = math.inf if row["flip"] == "rail" else float(row["flip"])
            rows.append({"die": (row["process"], row["res"], float(row["vdd"]), row["sample"]),
                         "temp": float(row["temp"]), "code": int(row["code"]), "flip": flip})
        except (TypeError, ValueError):
            raise StudyError(f"{path}: data line {number - 1} is garbled: {row}") from None
    if not rows:
        raise StudyError(f"{path}: no data rows")
    return rows


def rising_dies(rows):
    """Dies (process, res, supply, sample) whose flip point or code rises from a study temperature
    to the next warmer one, each with its temperatures and flip points in order."""
    dies = {}
    for row in rows:
        dies.setdefault(row["die"], []).append((row["temp"], row["flip"], row["code"]))
    found = {}
    for die, points in dies.items():
        points.sort()
        temps = [temp for temp, _, _ in points]
        if len(set(temps)) != len(temps):
            raise StudyError(f"die {die} has two rows at one temperature")
        if any(warm[1] > cold[1] or warm[2] > cold[2] for cold, warm in zip(points, points[1:])):
            found[die] = points
    return found


def parallel(jobs, todo, call):
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(call, todo))


def sensitivity(kit, jobs, workdir, seeds=SENSITIVITY_SEEDS):
    """Flip spread at tt, 1.8 V, 27 C with mismatch in one group at a time, then in all."""
    sense_step = 2.0
    base = run(("tt", "nom", 1.8, 27, None), kit, workdir)
    shifted = run(("tt", "nom", 1.8, 27, None), kit, workdir, sense_shift_mv=sense_step)
    mv_per_lsb = sense_step / (float(base["flip"]) - float(shifted["flip"]))
    print(f"flip {base['flip']} LSB, {shifted['flip']} LSB with the sensing units {sense_step:g} mV higher: "
          f"{mv_per_lsb:.2f} mV of sensing threshold per LSB")
    print("group,samples,mean_lsb,sigma_lsb,sigma_mv,low_lsb,high_lsb,dnl15_sigma_lsb")
    results = {}
    for group in list(GROUPS) + [None]:
        todo = [("tt", "nom", 1.8, 27, seed) for seed in seeds]
        rows = parallel(jobs, todo, lambda condition: run(condition, kit, workdir, group=group))
        mean, sigma, low, high = spread(rows)
        dnl = statistics.stdev(row["dnl_lsb"] for row in rows)
        results[group or "all"] = sigma
        print(f"{group or 'all'},{len(rows)},{mean:.3f},{sigma:.3f},{sigma * mv_per_lsb:.3f},{low:.2f},{high:.2f},{dnl:.3f}")
    groups = math.sqrt(sum(sigma ** 2 for name, sigma in results.items() if name != "all"))
    print(f"root sum of squares of the groups {groups:.3f} LSB against {results['all']:.3f} LSB with all")
    return results


def sensitivity_seeds(count):
    """The first count seeds of the sensitivity run; a spread needs two or more."""
    if not 2 <= count <= len(SENSITIVITY_SEEDS):
        raise StudyError(f"sensitivity samples must be 2 to {len(SENSITIVITY_SEEDS)}, not {count}")
    return SENSITIVITY_SEEDS[:count]


def split(kit, jobs, workdir):
    """Flip at 27 C and 1.8 V for each corner, and with only its pfet or only its nfet parameters."""
    todo = [("tt", "nom", 1.8, 27, None)] + [
        (f"{corner}{part}", "nom", 1.8, 27, None) for corner in ("ss", "ff", "sf", "fs") for part in ("", "/p", "/n")]
    rows = parallel(jobs, todo, lambda condition: run(condition, kit, workdir))
    flips = {row["process"]: row["flip"] for row in rows}
    print("corner,flip,pfet_only,nfet_only")
    print(f"tt,{flips['tt']},,")
    for corner in ("ss", "ff", "sf", "fs"):
        print(f"{corner},{flips[corner]},{flips[corner + '/p']},{flips[corner + '/n']}")
    return flips


def shift(kit, jobs, workdir, shift_mv):
    """Flip at 27 C and 1.8 V at tt, ss and ff, as the kit gives it and with every pfet_01v8
    threshold shift_mv higher whatever its size."""
    todo = [(process, "nom", 1.8, 27, None) for process in ("tt", "ss", "ff")]
    plain = parallel(jobs, todo, lambda condition: run(condition, kit, workdir))
    shifted = parallel(jobs, todo, lambda condition: run(condition, kit, workdir, pfet_shift_mv=shift_mv))
    print(f"process,flip,flip_with_{shift_mv:g}_mv,i_lsb_ua,i_lsb_with_shift_ua")
    for before, after in zip(plain, shifted):
        print(f"{before['process']},{before['flip']},{after['flip']},{before['i_lsb_ua']},{after['i_lsb_ua']}")


def main(argv=None):
    global CIRCUITS
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--output", default=str(ROOT / "tools" / "detector_study.csv"))
    parser.add_argument("--jobs", type=int, default=2, help=f"parallel ngspice runs, at most {MAX_JOBS}")
    parser.add_argument("--no-mismatch", action="store_true")
    parser.add_argument("--no-corners", action="store_true")
    parser.add_argument("--sensitivity", action="store_true",
                        help="print the flip spread of each matched group at tt and write no CSV")
    parser.add_argument("--samples", type=int, default=len(SENSITIVITY_SEEDS), metavar="N",
                        help="seeds of the sensitivity run, from its first seed on")
    parser.add_argument("--split", action="store_true",
                        help="print each corner's flip with only its pfet or only its nfet parameters")
    parser.add_argument("--circuits", default=str(CIRCUITS), help="folder of the detector's cells")
    parser.add_argument("--pfet-shift", type=float, default=0.0, metavar="MV",
                        help="print tt, ss and ff at 27 C with every pfet_01v8 threshold MV higher, whatever "
                             "its size, and write no CSV")
    args = parser.parse_args(argv)
    CIRCUITS = pathlib.Path(args.circuits)
    jobs = max(1, min(args.jobs, MAX_JOBS))
    kit = kit_root()
    with tempfile.TemporaryDirectory(prefix="detector_study_") as workdir:
        if args.sensitivity:
            sensitivity(kit, jobs, workdir, sensitivity_seeds(args.samples))
            return
        if args.split:
            split(kit, jobs, workdir)
            return
        if args.pfet_shift:
            shift(kit, jobs, workdir, args.pfet_shift)
            return
        todo = conditions(not args.no_corners, not args.no_mismatch)
        rows = parallel(jobs, todo, lambda condition: run(condition, kit, workdir))
    command = "python3 tools/detector_study.py " + " ".join(argv if argv is not None else sys.argv[1:])
    with open(args.output, "w", newline="") as handle:
        handle.write(f"# generated by tools/detector_study.py ({command.strip()}), schematic, "
                     "kit models with their own res and cap files\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(",".join(str(row[column]) for column in COLUMNS))


if __name__ == "__main__":
    try:
        main()
    except StudyError as error:
        sys.exit(f"detector_study: {error}")
