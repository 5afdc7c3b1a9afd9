#!/usr/bin/env python3
"""Writes rtl/refresh_table.sv, the detector code to refresh interval map, from block runs.

    python3 tools/make_table.py [--detector tools/detector_study.csv]
                                [--retention tools/retention.csv] [--out rtl/refresh_table.sv]

For each code c we take every die that reads within c +/- 1 under any condition of the detector
study, and the shortest 105 C retention of those dies over both supplies and both data values,
divided by the cell-to-cell safety factor. Dies between two neighbouring process corners are
included by interpolating the code linearly and the retention in log. Codes that no die reads
get the shortest interval of all.
"""

import argparse
import csv
import io
import math
import sys
from collections import defaultdict
from pathlib import Path

CODES = 32
CLOCK_MHZ = 50.0
SATURATE = 65535
HOT_C = 105.0
SIGMA_VT = 0.011
SLOPE_N = 1.3
BOLTZMANN_OVER_Q = 8.617333e-5

# the process square: skewed corners on its edges, tt in the middle
NEIGHBOURS = [("tt", "ss"), ("tt", "ff"), ("tt", "sf"), ("tt", "fs"),
              ("ss", "sf"), ("ss", "fs"), ("ff", "sf"), ("ff", "fs")]

DETECTOR_COLUMNS = ["process", "res", "vdd", "temp", "code"]
RETENTION_COLUMNS = ["process", "vdd", "temp", "data", "retention_us"]


class TableError(Exception):
    pass


def safety_factor(temp_c=HOT_C, sigma_vt=SIGMA_VT, slope_n=SLOPE_N):
    """Leakage of the 4.5 sigma write device over the typical one, in subthreshold."""
    thermal = BOLTZMANN_OVER_Q * (temp_c + 273.15)
    return math.exp(4.5 * sigma_vt / (slope_n * thermal))


def read_rows(path, columns):
    """Rows of a CSV as dicts, after any leading '#' lines. Missing columns or cells raise TableError."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    text = "".join(line for line in path.read_text().splitlines(keepends=True) if not line.startswith("#"))
    reader = csv.DictReader(io.StringIO(text))
    header = [name.strip() for name in reader.fieldnames or []]
    missing = [name for name in columns if name not in header]
    if missing:
        raise TableError(f"{path}: missing column(s) {', '.join(missing)} (header: {','.join(header) or 'none'})")
    rows = []
    for number, row in enumerate(reader, start=2):
        row = {key.strip(): (value or "").strip() for key, value in row.items() if key is not None}
        if any(row.get(name, "") == "" for name in columns):
            raise TableError(f"{path}: line {number} has an empty cell in {', '.join(columns)}")
        row["line"] = number
        rows.append(row)
    if not rows:
        raise TableError(f"{path}: no data rows")
    return rows


def number(path, row, name):
    try:
        value = float(row[name])
    except ValueError:
        raise TableError(f"{path}: line {row['line']}: {name} is not a number: {row[name]!r}") from None
    if not math.isfinite(value):
        raise TableError(f"{path}: line {row['line']}: {name} is {row[name]!r}")
    return value


def read_detector(path):
    """{(process, res): {(temp, vdd): code}}."""
    dies = defaultdict(dict)
    for row in read_rows(path, DETECTOR_COLUMNS):
        code = number(path, row, "code")
        if code != int(code) or not 0 <= code < CODES:
            raise TableError(f"{path}: line {row['line']}: code {row['code']!r} is not an integer from 0 to {CODES - 1}")
        condition = (number(path, row, "temp"), number(path, row, "vdd"))
        dies[(row["process"].lower(), row["res"].lower())][condition] = int(code)
    return dict(dies)


def read_retention(path):
    """{process: shortest retention at 105 C over supplies and data, in us}."""
    shortest = {}
    for row in read_rows(path, RETENTION_COLUMNS):
        retention = number(path, row, "retention_us")
        number(path, row, "vdd")
        if retention <= 0:
            raise TableError(f"{path}: line {row['line']}: retention_us must be positive, not {row['retention_us']!r}")
        if abs(number(path, row, "temp") - HOT_C) > 0.5:
            continue
        process = row["process"].lower()
        shortest[process] = min(retention, shortest.get(process, math.inf))
    if not shortest:
        raise TableError(f"{path}: no rows at {HOT_C:g} C")
    return shortest


def hot_retention(retention, process, where):
    """A mismatch sample such as tt_mm7 takes its corner's retention."""
    for name in (process, process.split("_")[0].split("-")[0]):
        if name in retention:
            return retention[name]
    raise TableError(f"{where}: no {HOT_C:g} C retention for process {process!r}")


def candidates(dies, retention, detector_path):
    """For each code, the shortest retention (us) of the dies that can read it, with what limits it."""
    found = [(math.inf, "")] * CODES

    def offer(code, value, why):
        if value < found[code][0] * (1 - 1e-9):
            found[code] = (value, why)

    for (process, res), codes in dies.items():
        value = hot_retention(retention, process, detector_path)
        for read in codes.values():
            for code in range(max(read - 1, 0), min(read + 2, CODES)):
                offer(code, value, f"{process}/{res}")

    # A die between two corners reads codes on the line between theirs. Since log retention is
    # linear in the mix too, its least value over the mixes that read a code is at an end of that range.
    for first, second in NEIGHBOURS:
        for (process_a, res_a), codes_a in dies.items():
            if process_a != first:
                continue
            for (process_b, res_b), codes_b in dies.items():
                if process_b != second:
                    continue
                log_a = math.log(hot_retention(retention, process_a, detector_path))
                log_b = math.log(hot_retention(retention, process_b, detector_path))
                for condition in codes_a.keys() & codes_b.keys():
                    start, end = codes_a[condition], codes_b[condition]
                    for code in range(CODES):
                        mixes = mix_range(start, end, code - 1, code + 1)
                        if mixes is None:
                            continue
                        for mix in mixes:
                            value = math.exp(log_a + mix * (log_b - log_a))
                            offer(code, value, f"{process_a}/{res_a} to {process_b}/{res_b} at {mix:.2f}")
    return found


def mix_range(start, end, low, high):
    """The ends of the range of t in [0, 1] with low <= start + t (end - start) <= high, or None."""
    if start == end:
        return (0.0, 1.0) if low <= start <= high else None
    bounds = sorted(((low - start) / (end - start), (high - start) / (end - start)))
    first, last = max(bounds[0], 0.0), min(bounds[1], 1.0)
    return (first, last) if first <= last else None


def table(detector_path, retention_path):
    """[(cycles, reason)] for codes 0 to 31."""
    dies = read_detector(detector_path)
    retention = read_retention(retention_path)
    factor = safety_factor()
    found = candidates(dies, retention, detector_path)
    floor = min(min(retention[process] for process in retention), min(value for value, _ in found))
    rows = []
    for value, why in found:
        if math.isinf(value):
            value, why = floor, "read by no die, shortest of all"
        cycles = min(int(math.floor(value / factor * CLOCK_MHZ)), SATURATE)
        rows.append((cycles, f"{value:.4g} us, {why}"))
    return rows


def render(rows, command, sources):
    lines = [
        "// Generated by tools/make_table.py; do not edit.",
        f"// Command: {command}",
        *(f"// Data: {source}" for source in sources),
        f"// Interval = shortest 105 C retention of the dies that read code +/- 1, over {safety_factor():.3f}, "
        f"in {CLOCK_MHZ:g} MHz cycles",
        "`timescale 1ns / 1ps",
        "",
        "module refresh_table (",
        "    input  logic [4:0]  code,",
        "    output logic [15:0] interval",
        ");",
        "",
        "  always_comb begin",
        f"    interval = 16'd{min(cycles for cycles, _ in rows)};",
        "    case (code)",
    ]
    for code, (cycles, why) in enumerate(rows):
        lines.append(f"      5'd{code}: interval = 16'd{cycles};  // {why}")
    lines += ["    endcase", "  end", "", "endmodule", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--detector", default="tools/detector_study.csv")
    parser.add_argument("--retention", default="tools/retention.csv")
    parser.add_argument("--out", default="rtl/refresh_table.sv")
    args = parser.parse_args(argv)
    try:
        rows = table(args.detector, args.retention)
    except TableError as error:
        print(f"make_table: {error}; {args.out} not written", file=sys.stderr)
        return 1
    command = " ".join(["python3 tools/make_table.py", f"--detector {args.detector}",
                        f"--retention {args.retention}", f"--out {args.out}"])
    text = render(rows, command, [args.detector, args.retention])
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"make_table: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
