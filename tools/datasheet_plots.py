#!/usr/bin/env python3
"""Draws the datasheet's curves into doc/plots/ from the project's committed data and a few runs.

    python3 tools/datasheet_plots.py [--read RUN_FOLDER] [--retention MODEL_FOLDER] [--out doc/plots]

The code and interval plots come from tools/detector_study.csv, tools/retention.csv and
rtl/refresh_table.sv. --read names the folder of a margin bench run, which holds the deck's
margin_read.txt, and --retention the model folder of `make retention` (build/retention_model/model),
whose PROCESS_VDD/model_mismatch_1.txt files hold one line a cell and pattern. A plot whose input
is not given is left as it is.
"""

import argparse
import csv
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PROCESSES = ("ss", "tt", "ff", "sf", "fs")
COLOURS = {"ss": "tab:blue", "tt": "tab:green", "ff": "tab:red", "sf": "tab:purple", "fs": "tab:orange"}
CLOCK_NS = 20.0


class PlotError(Exception):
    pass


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def read_csv(path, columns):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise PlotError(f"{path}: no data rows")
    missing = [name for name in columns if name not in rows[0]]
    if missing:
        raise PlotError(f"{path}: missing column(s) {', '.join(missing)}")
    return rows


def table_intervals(path):
    """Interval in cycles of each code 0 to 31, from the generated case statement."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*5'd(\d+):\s*interval\s*=\s*16'd(\d+);", line)
        if match:
            code, interval = int(match[1]), int(match[2])
            if code in found:
                raise PlotError(f"{path}: code {code} appears twice")
            found[code] = interval
    if sorted(found) != list(range(32)):
        raise PlotError(f"{path}: codes {sorted(set(range(32)) - set(found))} have no interval")
    return [found[code] for code in range(32)]


def save(figure, path, source):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, metadata={"Software": "tools/datasheet_plots.py", "Description": source})
    print(f"wrote {path}")


def plot_codes(plt, out):
    rows = read_csv(ROOT / "tools" / "detector_study.csv", ["process", "res", "vdd", "temp", "sample", "flip"])
    curves = defaultdict(list)
    for row in rows:
        if float(row["vdd"]) != 1.62:
            continue
        key = (row["process"], row["res"], row["sample"])
        curves[key].append((float(row["temp"]), float(row["flip"])))
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for (process, res, sample), points in sorted(curves.items()):
        points.sort()
        temps, flips = zip(*points)
        if sample:
            axes.plot(temps, flips, color=COLOURS[process], linewidth=0.5, alpha=0.5)
            continue
        style = "-" if res == "nom" else "--"
        axes.plot(temps, flips, style, color=COLOURS[process], marker="o", markersize=3,
                  label=f"{process}, {res} R")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("flip point (LSB); the code is its integer part")
    axes.set_title("Detector flip point at 1.62 V (schematic; thin lines: tt mismatch samples)", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    save(figure, out / "code_vs_temperature.png", "tools/detector_study.csv, 1.62 V")
    plt.close(figure)


def plot_intervals(plt, out):
    intervals = table_intervals(ROOT / "rtl" / "refresh_table.sv")
    retention = read_csv(ROOT / "tools" / "retention.csv", ["process", "vdd", "data", "retention_us"])
    shortest = {}
    for row in retention:
        value = float(row["retention_us"])
        shortest[row["process"]] = min(value, shortest.get(row["process"], math.inf))
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    axes.step(range(32), [cycles * CLOCK_NS / 1000 for cycles in intervals], where="mid", color="black",
              label="refresh interval (table)")
    for process in PROCESSES:
        if process in shortest:
            axes.axhline(shortest[process], color=COLOURS[process], linestyle=":", linewidth=1,
                         label=f"{process} retention at 105 C")
    axes.set_xlabel("detector code")
    axes.set_ylabel("time (us)")
    axes.set_ylim(0, None)
    axes.set_title("Interval against code, and each process's shortest 105 C retention (schematic)", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="center left")
    figure.tight_layout()
    save(figure, out / "interval_vs_code.png", "rtl/refresh_table.sv, tools/retention.csv")
    plt.close(figure)


def read_waves(path, count):
    """Columns of an ngspice wrdata file of count signals: time, then each signal."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file (run the margin bench with its wrdata line)")
    columns = [[] for _ in range(count + 1)]
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise PlotError(f"{path}: line {number} has {len(words)} columns, not {2 * count}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise PlotError(f"{path}: line {number} does not parse") from None
        columns[0].append(values[0])
        for signal in range(count):
            columns[signal + 1].append(values[2 * signal + 1])
    if len(columns[0]) < 10:
        raise PlotError(f"{path}: only {len(columns[0])} time points")
    return columns


def plot_read(plt, out, folder):
    time, clock, sae, vref, one, zero = read_waves(Path(folder) / "margin_read.txt", 5)
    half = max(clock) / 2
    rises = [time[index] for index in range(1, len(time)) if clock[index - 1] < half <= clock[index]]
    if len(rises) < 2:
        raise PlotError(f"{folder}: no read edge after the hold")
    start = rises[1] - 1e-9
    window = [index for index, moment in enumerate(time) if start <= moment <= start + 5e-9]
    moments = [(time[index] - start) * 1e9 for index in window]
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for values, colour, style, label in ((one, "tab:red", "-", "RBL of a leaky 1"),
                                         (zero, "tab:blue", "-", "RBL of a high 0"),
                                         (vref, "black", "--", "sampled VREF"),
                                         (sae, "grey", "-", "SAE")):
        axes.plot(moments, [values[index] for index in window], color=colour, linestyle=style, label=label)
    axes.set_xlabel("time from 1 ns before the read edge (ns)")
    axes.set_ylabel("V")
    axes.set_title("Read after 52.1 us at ff, 1.98 V, 105 C (extracted array and columns)", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    save(figure, out / "read_after_interval.png", "margin bench, margin_read.txt")
    plt.close(figure)


def cell_retention(path):
    """Retention of each cell (us), the shorter of its two patterns, from a model run's report."""
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    shortest = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0] != "cell":
            continue
        if len(words) < 6:
            raise PlotError(f"{path}: line {number} has {len(words)} words")
        try:
            key, value = (int(words[1]), int(words[2])), float(words[4])
        except ValueError:
            raise PlotError(f"{path}: line {number} does not parse") from None
        shortest[key] = min(value, shortest.get(key, math.inf))
    if len(shortest) != 256:
        raise PlotError(f"{path}: {len(shortest)} cells, not 256")
    return sorted(shortest.values())


def plot_retention(plt, out, folder):
    folder = Path(folder)
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for process in PROCESSES:
        for vdd, style in (("1.62", "-"), ("1.98", "--")):
            values = cell_retention(folder / f"{process}_{vdd}" / "model_mismatch_1.txt")
            share = [(index + 0.5) / len(values) for index in range(len(values))]
            axes.semilogx(values, share, style, color=COLOURS[process], label=f"{process}, {vdd} V")
    axes.set_xlabel("retention at 105 C (us)")
    axes.set_ylabel("share of the 256 cells")
    axes.set_title("Model retention of 256 cells with mismatch, seed 1 (parameters from extracted blocks)",
                   fontsize=9)
    axes.grid(True, alpha=0.3, which="both")
    axes.legend(fontsize=7, ncol=2, loc="upper left")
    figure.tight_layout()
    save(figure, out / "retention_distribution.png", "make retention, model_mismatch_1.txt")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--read", help="folder of a margin bench run holding margin_read.txt")
    parser.add_argument("--retention", help="model folder of make retention (build/retention_model/model)")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    plt = pyplot()
    plot_codes(plt, out)
    plot_intervals(plt, out)
    if args.read:
        plot_read(plt, out, args.read)
    if args.retention:
        plot_retention(plt, out, args.retention)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PlotError as error:
        sys.exit(f"datasheet_plots: {error}")
