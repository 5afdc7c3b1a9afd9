#!/usr/bin/env python3
"""Retention distributions of the real-number model, one for each block run of benches/model.py.

    python3 tools/retention_model.py RUNS [--output doc/retention_model.csv] [--jobs 2] [--expect N]

RUNS is the output folder of `signoff sim ... model_parameters`, which holds one model_params.txt
for each corner. Each parameter file drives array_model with mismatch (seed 1) through a
checkerboard and its inverse, and the summary gives per corner the median, the worst cell and the
0.1% point of retention, and which value sets the worst cell.
"""

import argparse
import concurrent.futures
import csv
import math
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ["model/model_parameters.sv", "model/gc_cell_model.sv", "model/sense_model.sv",
                 "model/array_model.sv", "benches/model_retention.sv"]
CELLS = 256
SEED = 1
HORIZON_US = 1000.0
# z of the 0.1% point of a normal distribution
Z_ONE_PER_MILLE = 3.090232
STATUSES = ("measured", "lower_bound", "at_write")
PERIOD_NS = 20.0


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class CellRetention:
    row: int
    column: int
    data: int
    retention_us: float
    status: str
    write_vt_mv: float = 0.0
    read_vt_mv: float = 0.0


# parameter file

def write_parameters(path, scalars, tables, title):
    """The plain-text file that model_parameters::load_parameters reads."""
    lines = [f"# {title}"]
    for name, value in scalars.items():
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is {value}")
        lines.append(f"{name} {value:.9g}")
    for name, points in tables.items():
        levels = [level for level, _ in points]
        if len(points) < 2 or any(b <= a for a, b in zip(levels, levels[1:])):
            raise ModelError(f"table {name} needs at least two points in rising level")
        for level, value in points:
            if not (math.isfinite(level) and math.isfinite(value)):
                raise ModelError(f"table {name} holds {level} {value}")
            lines.append(f"{name} {level:.6f} {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


# model runs

def compile_model(folder, mismatch, seed=SEED):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"model_{'mismatch' if mismatch else 'nominal'}_{seed}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(target),
               f"-Pmodel_retention.MISMATCH={1 if mismatch else 0}", f"-Pmodel_retention.SEED={seed}",
               *(str(ROOT / source) for source in MODEL_SOURCES)]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"iverilog: {error}") from None
    if done.returncode or not target.is_file():
        raise ModelError(f"iverilog failed: {(done.stderr or done.stdout).strip()[:400]}")
    return target


def run_model(parameters, folder, mismatch=True, seed=SEED, limit_mv=90.0, horizon_us=HORIZON_US,
              first_only=False):
    """Every cell's retention of a 1 and of a 0, from one Icarus run; with first_only, each hold
    ends at its first failure, which leaves the worst cell right and the others as lower bounds."""
    folder = Path(folder).resolve()
    parameters = Path(parameters).resolve()
    program = compile_model(folder, mismatch, seed)
    report = folder / f"{program.stem}.txt"
    report.unlink(missing_ok=True)
    command = ["vvp", "-n", str(program), f"+model_parameters={parameters}", f"+report={report}",
               f"+limit_mv={limit_mv:g}", f"+horizon_us={horizon_us:g}", *(["+first_only"] if first_only else [])]
    try:
        done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    except OSError as error:
        raise ModelError(f"vvp: {error}") from None
    (folder / f"{program.stem}.log").write_text(done.stdout + done.stderr)
    fatal = [line for line in (done.stdout + done.stderr).splitlines() if "FATAL" in line or "ERROR" in line]
    if done.returncode or fatal:
        raise ModelError(f"the model run failed: {(fatal or [f'exit {done.returncode}'])[0]}")
    return read_report(report)


def read_report(path):
    """Cells of a model_retention report; a missing, short or garbled report raises ModelError."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    cells = []
    finished = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "done" and len(words) == 3 and words[2] == "cells":
            finished = words[1]
            continue
        try:
            if words[0] != "cell" or len(words) != 8 or words[5] not in STATUSES:
                raise ValueError
            row, column, data = int(words[1]), int(words[2]), int(words[3])
            retention = float(words[4])
            if not (0 <= row < 16 and 0 <= column < 16 and data in (0, 1)) or not retention >= 0:
                raise ValueError
            cells.append(CellRetention(row, column, data, retention, words[5], float(words[6]), float(words[7])))
        except ValueError:
            raise ModelError(f"{path}:{number}: not a cell line: {line.strip()[:80]}") from None
    if finished is None:
        raise ModelError(f"{path}: the run did not finish (no done line)")
    if int(finished) != len(cells) or len(cells) != 2 * CELLS:
        raise ModelError(f"{path}: {len(cells)} cell lines, expected {2 * CELLS}")
    seen = {(cell.row, cell.column, cell.data) for cell in cells}
    if len(seen) != 2 * CELLS:
        raise ModelError(f"{path}: some cells lack a 1 or a 0")
    return cells


# what sets retention

def earlier(first, second):
    """The shorter of two retentions; a lower bound never beats a measured value at or below it."""
    if first.retention_us != second.retention_us:
        return first if first.retention_us < second.retention_us else second
    return first if first.status != "lower_bound" else second


def per_cell(cells):
    """Each cell's retention, the earlier of its 1 and its 0, keyed by (row, column)."""
    found = {}
    for cell in cells:
        key = (cell.row, cell.column)
        found[key] = earlier(found[key], cell) if key in found else cell
    return found


def worst(cells):
    """The cell and value that lose their data first."""
    if not cells:
        raise ModelError("no cells to pick from")
    picked = cells[0]
    for cell in cells[1:]:
        picked = earlier(picked, cell)
    return picked


def distribution(cells):
    """Median, worst cell and 0.1% point (normal fit of log retention) over the cells."""
    retained = list(per_cell(cells).values())
    values = np.array([cell.retention_us for cell in retained])
    weakest = worst(retained)
    if weakest.retention_us <= 0:
        point = 0.0
    else:
        logs = np.log(values)
        point = float(math.exp(logs.mean() - Z_ONE_PER_MILLE * logs.std(ddof=1)))
    return {
        "median_us": float(np.median(values)),
        "worst_us": weakest.retention_us,
        "point_us": point,
        "set_by": weakest.data,
        "zero_cells": sum(1 for cell in retained if cell.data == 0),
        "status": weakest.status,
    }


# the table's interval for a process

def table_intervals(path):
    """{code: interval in cycles} from rtl/refresh_table.sv."""
    text = Path(path).read_text()
    found = {int(code): int(cycles) for code, cycles in re.findall(r"5'd(\d+):\s*interval\s*=\s*16'd(\d+);", text)}
    if sorted(found) != list(range(32)):
        raise ModelError(f"{path}: {len(found)} codes, not 32")
    return found


def study_codes(path, process, res):
    """Codes of the detector study's nominal rows (no mismatch sample) for a process and res."""
    codes = set()
    with open(path, newline="") as handle:
        rows = csv.DictReader(line for line in handle if not line.startswith("#"))
        for row in rows:
            if row.get("process") == process and row.get("res") == res and not row.get("sample"):
                try:
                    codes.add(int(row["code"]))
                except (KeyError, TypeError, ValueError):
                    raise ModelError(f"{path}: bad code in {row}") from None
    if not codes:
        raise ModelError(f"{path}: no rows for {process} with res {res}")
    return codes


def longest_interval_us(process, res, table=ROOT / "rtl/refresh_table.sv",
                        study=ROOT / "tools/detector_study.csv"):
    """The longest interval the table gives any code that a die of this process reads at any
    temperature of the study, in us at 50 MHz."""
    intervals = table_intervals(table)
    codes = study_codes(study, process, {"typ": "nom"}.get(res, res))
    return max(intervals[code] for code in codes) * PERIOD_NS / 1000.0


# make retention

def corner_of(parameters):
    """(process, vdd, temp) from the title line of a parameter file."""
    first = Path(parameters).read_text(errors="replace").splitlines()[:1]
    found = re.search(r"process (\w+), (\d+(?:\.\d+)?) V, (-?\d+(?:\.\d+)?) C", first[0]) if first else None
    if not found:
        raise ModelError(f"{parameters}: no corner in its title line")
    return found[1], float(found[2]), float(found[3])


def summarise(parameters, workdir):
    process, vdd, temp = corner_of(parameters)
    folder = Path(workdir) / f"{process}_{vdd:g}"
    cells = run_model(parameters, folder, mismatch=True, seed=SEED)
    return {"process": process, "vdd": vdd, "temp": temp, "cells": CELLS, **distribution(cells)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", help="output folder of signoff sim ... model_parameters")
    parser.add_argument("--output", default=str(ROOT / "doc/retention_model.csv"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--workdir", default=str(ROOT / "build/retention_model/model"))
    parser.add_argument("--expect", type=int, help="number of parameter files the runs must hold")
    parser.add_argument("--command", default="make retention", help="command named in the CSV's first line")
    args = parser.parse_args(argv)
    found = sorted(Path(args.runs).rglob("model_params.txt"))
    if not found:
        raise ModelError(f"no model_params.txt under {args.runs}")
    if args.expect is not None and len(found) != args.expect:
        raise ModelError(f"{len(found)} model_params.txt under {args.runs}, expected {args.expect}")
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        rows = list(pool.map(lambda path: summarise(path, args.workdir), found))
    order = {process: index for index, process in enumerate(("tt", "ss", "ff", "sf", "fs"))}
    rows.sort(key=lambda row: (order.get(row["process"], 99), row["vdd"]))
    fields = ["process", "vdd", "temp", "cells", "median_us", "worst_us", "point_us", "set_by", "zero_cells", "status"]
    with tempfile.NamedTemporaryFile("w", newline="", dir=Path(args.output).parent, delete=False) as handle:
        handle.write(f"# generated by tools/retention_model.py ({args.command}): array_model with mismatch, "
                     f"seed {SEED}, "
                     f"{CELLS} cells, checkerboard and inverse, parameters from benches/model.py block runs "
                     "(array and sense column extracted); point_us is the 0.1% point of a normal fit of log retention, "
                     "set_by the value that the worst cell loses first\n")
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for row in rows:
            writer.writerow({**row, "vdd": f"{row['vdd']:g}", "temp": f"{row['temp']:g}",
                             "median_us": f"{row['median_us']:.1f}", "worst_us": f"{row['worst_us']:.1f}",
                             "point_us": f"{row['point_us']:.1f}"})
    Path(handle.name).replace(args.output)
    for row in rows:
        print(f"{row['process']} {row['vdd']:g} V: median {row['median_us']:.1f} us, worst {row['worst_us']:.1f} us "
              f"({row['set_by']}, {row['status']}), 0.1% point {row['point_us']:.1f} us")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ModelError as error:
        sys.exit(f"retention_model: {error}")
