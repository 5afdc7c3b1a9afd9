#!/usr/bin/env python3
"""Writes rtl/refresh_table.sv, the detector code to refresh interval map, from block runs."""

import argparse
import csv
import math
import statistics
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

DETECTOR_COLUMNS = ["process", "res", "vdd", "temp", "sample", "code", "flip"]
RETENTION_COLUMNS = ["process", "vdd", "temp", "data", "retention_us"]
SEARCH_COLUMNS = ["process", "res", "vdd", "temp", "study_code", "search_code"]

# A lower bound is used at its value, which can only shorten the interval.
SAFE_STATUS = ("measured", "lower_bound")


class TableError(Exception):
    pass


def safety_factor(temp_c=HOT_C, sigma_vt=SIGMA_VT, slope_n=SLOPE_N):
    """Leakage of the 4.5 sigma write device over the typical one, in subthreshold."""
    thermal = BOLTZMANN_OVER_Q * (temp_c + 273.15)
    return math.exp(4.5 * sigma_vt / (slope_n * thermal))


def read_rows(path, columns, filled=None):
    """Rows of a CSV as dicts with their line numbers, '#' lines skipped. The cells of `filled` must not be empty."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise TableError(f"{path}: not a text file") from None

    numbered = [(number, line) for number, line in enumerate(text.splitlines(), start=1)
                if line.strip() and not line.lstrip().startswith("#")]
    if not numbered:
        raise TableError(f"{path}: no header")
    records = list(csv.reader(line for _, line in numbered))
    header = [name.strip() for name in records[0]]
    missing = [name for name in columns if name not in header]
    if missing:
        raise TableError(f"{path}: missing column(s) {', '.join(missing)} (header: {','.join(header) or 'none'})")

    rows = []
    for (number, _), record in zip(numbered[1:], records[1:]):
        if len(record) != len(header):
            raise TableError(f"{path}: line {number} has {len(record)} cells against {len(header)} in the header")
        row = {name: value.strip() for name, value in zip(header, record)}
        empty = [name for name in (columns if filled is None else filled) if row[name] == ""]
        if empty:
            raise TableError(f"{path}: line {number} has an empty cell in {', '.join(empty)}")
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


def code_number(path, row, name):
    code = number(path, row, name)
    if code != int(code) or not 0 <= code < CODES:
        raise TableError(f"{path}: line {row['line']}: {name} {row[name]!r} is not an integer from 0 to {CODES - 1}")
    return int(code)


def base_process(process):
    return process.split("_")[0].split("-")[0]


def is_sample(process, sample):
    """A row with a seed in `sample`, or of a process such as tt_mm7, is a mismatch sample."""
    return sample != "" or base_process(process) != process


def die_name(key):
    process, res, sample = key
    return f"{process}/{res} sample {sample}" if sample else f"{process}/{res}"


def read_detector(path):
    """Dies {(process, res, sample): {(temp, vdd): code}} and flip points {(process, res, vdd, temp): {die: flip}}.

    A flip at the rail is None.
    """
    dies = defaultdict(dict)
    flips = defaultdict(dict)
    for row in read_rows(path, DETECTOR_COLUMNS, filled=["process", "res", "vdd", "temp", "code"]):
        code = code_number(path, row, "code")
        temp, vdd = number(path, row, "temp"), number(path, row, "vdd")
        process, res, sample = row["process"].lower(), row["res"].lower(), row["sample"]
        key = (process, res, sample)
        if (temp, vdd) in dies[key]:
            raise TableError(f"{path}: line {row['line']} repeats {die_name(key)} at {vdd:g} V, {temp:g} C")
        dies[key][(temp, vdd)] = code

        if is_sample(process, sample):
            if row["flip"].lower() == "rail":
                flip = None
            elif row["flip"] == "":
                raise TableError(f"{path}: line {row['line']}: mismatch sample {die_name(key)} has no flip point")
            else:
                flip = number(path, row, "flip")
            flips[(base_process(process), res, vdd, temp)][key] = flip
    return dict(dies), dict(flips)


def flip_sigma(flips, path):
    """(sigma, condition, samples) of the widest flip spread at one condition, and the conditions left out."""
    widest = None
    railed = []
    for condition in sorted(flips):
        values = list(flips[condition].values())
        if len(values) < 2:
            continue
        if None in values:
            railed.append(condition)
            continue
        sigma = statistics.stdev(values)
        if widest is None or sigma > widest[0]:
            widest = (sigma, condition, len(values))
    if widest is None:
        raise TableError(f"{path}: no condition has two or more mismatch samples with a flip point, "
                         "so the window has no three sigma")
    return widest, railed


def read_search_error(path):
    """Largest code error of the transient search against the study, and the number of rows it came from."""
    rows = read_rows(path, SEARCH_COLUMNS)
    error = 0
    for row in rows:
        number(path, row, "vdd")
        number(path, row, "temp")
        error = max(error, abs(code_number(path, row, "search_code") - code_number(path, row, "study_code")))
    return error, len(rows)


def read_retention(path):
    """{process: shortest retention at 105 C over supplies and data, in us}."""
    shortest = {}
    stored = defaultdict(set)
    for row in read_rows(path, RETENTION_COLUMNS):
        retention = number(path, row, "retention_us")
        number(path, row, "vdd")
        if retention <= 0:
            raise TableError(f"{path}: line {row['line']}: retention_us must be positive, not {row['retention_us']!r}")
        status = row.get("status", "measured").lower()
        if status not in SAFE_STATUS:
            raise TableError(f"{path}: line {row['line']}: status {row.get('status', '')!r} is neither "
                             f"{' nor '.join(SAFE_STATUS)}, so the retention may be too long")
        data = row["data"].lower()
        if data[:1] not in ("0", "1"):
            raise TableError(f"{path}: line {row['line']}: data {row['data']!r} is neither a stored 1 nor a stored 0")
        if abs(number(path, row, "temp") - HOT_C) > 0.5:
            continue
        process = row["process"].lower()
        shortest[process] = min(retention, shortest.get(process, math.inf))
        stored[process].add(data[:1])
    if not shortest:
        raise TableError(f"{path}: no rows at {HOT_C:g} C")

    # Either value can fail first, so a process needs both before its shortest means anything.
    for process in sorted(stored):
        lacking = {"0", "1"} - stored[process]
        if lacking:
            raise TableError(f"{path}: process {process!r} has no {HOT_C:g} C row of a stored {min(lacking)}")
    return shortest


def hot_retention(retention, process, where):
    """A mismatch sample such as tt_mm7 takes its corner's retention."""
    for name in (process, base_process(process)):
        if name in retention:
            return retention[name]
    raise TableError(f"{where}: no {HOT_C:g} C retention for process {process!r}")


def mix_range(pairs, low, high):
    """First and last mix t in [0, 1] whose code span reaches [low, high], or None.

    pairs holds the two ends' codes at each condition, and the mix reads start + t (end - start).
    """
    points = {0.0, 1.0}
    for start, end in pairs:
        if end != start:
            for level in (low, high):
                mix = (level - start) / (end - start)
                if 0.0 <= mix <= 1.0:
                    points.add(mix)

    def reaches(mix):
        codes = [start + mix * (end - start) for start, end in pairs]
        return min(codes) <= high + 1e-9 and max(codes) >= low - 1e-9

    inside = sorted(mix for mix in points if reaches(mix))
    return (inside[0], inside[-1]) if inside else None


def candidates(dies, retention, window, where):
    """For each code, the shortest retention (us) of the dies that can read it, with the die that sets it."""
    found = [(math.inf, "")] * CODES

    def offer(code, value, why):
        if value < found[code][0] * (1 - 1e-9):
            found[code] = (value, why)

    # Dies are visited in key order so that the named die does not depend on the order of the rows.
    for key in sorted(dies):
        codes = dies[key].values()
        value = hot_retention(retention, key[0], where)
        for code in range(max(min(codes) - window, 0), min(max(codes) + window, CODES - 1) + 1):
            offer(code, value, die_name(key))

    # A die between two corners reads, at each condition, a code on the line between theirs, and its
    # log retention is linear in the mix too. The shortest retention over the mixes whose span comes
    # within the window of a code is therefore at the first or last such mix.
    corners = sorted(key for key in dies if not is_sample(key[0], key[2]))
    for first, second in NEIGHBOURS:
        for key_a in (key for key in corners if key[0] == first):
            for key_b in (key for key in corners if key[0] == second):
                common = sorted(dies[key_a].keys() & dies[key_b].keys())
                if not common:
                    continue
                pairs = [(dies[key_a][condition], dies[key_b][condition]) for condition in common]
                log_a = math.log(hot_retention(retention, key_a[0], where))
                log_b = math.log(hot_retention(retention, key_b[0], where))
                for code in range(CODES):
                    mixes = mix_range(pairs, code - window, code + window)
                    if mixes is None:
                        continue
                    for mix in mixes:
                        value = math.exp(log_a + mix * (log_b - log_a))
                        offer(code, value, f"{die_name(key_a)} to {die_name(key_b)} at {mix:.2f}")
    return found


def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def table(detector_path, retention_path, search_path):
    """[(cycles, reason)] for codes 0 to 31, the window and the lines that say how it was made."""
    dies, flips = read_detector(detector_path)
    retention = read_retention(retention_path)
    error, error_rows = read_search_error(search_path)
    (sigma, condition, samples), railed = flip_sigma(flips, detector_path)

    # the small margin keeps a sum that lands on a whole code from rounding up by one
    window = math.ceil(error + 3 * sigma - 1e-9)
    process, res, vdd, temp = condition
    notes = [
        f"Window: {plural(window, 'code')}, {error} + 3 x {sigma:.3f} rounded up",
        f"Search error: {plural(error, 'code')}, the largest |search_code - study_code| of {error_rows} rows "
        f"in {search_path}",
        f"Flip sigma: {sigma:.3f} LSB, the widest spread at one condition of the mismatch samples in "
        f"{detector_path} ({samples} samples of {process}/{res} at {vdd:g} V, {temp:g} C)",
        *(f"Flip sigma leaves out {p}/{r} at {v:g} V, {t:g} C, where a sample's flip is at the rail"
          for p, r, v, t in railed),
    ]

    factor = safety_factor()
    found = candidates(dies, retention, window, detector_path)
    floor = min(min(retention.values()), min(value for value, _ in found))
    rows = []
    for value, why in found:
        if math.isinf(value):
            value, why = floor, "read by no die, shortest of all"
        cycles = min(int(math.floor(value / factor * CLOCK_MHZ)), SATURATE)
        rows.append((cycles, f"{value:.4g} us, {why}"))
    return rows, window, notes


def render(rows, window, notes, command, sources):
    lines = [
        "// Generated by tools/make_table.py; do not edit.",
        f"// Command: {command}",
        *(f"// Data: {source}" for source in sources),
        *(f"// {note}" for note in notes),
        f"// Interval = shortest 105 C retention of the dies whose code span comes within {window} of the code, "
        f"over {safety_factor():.3f}, in {CLOCK_MHZ:g} MHz cycles",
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
    parser.add_argument("--search-error", default="tools/search_error.csv")
    parser.add_argument("--out", default="rtl/refresh_table.sv")
    args = parser.parse_args(argv)
    try:
        rows, window, notes = table(args.detector, args.retention, args.search_error)
    except TableError as error:
        print(f"make_table: {error}; {args.out} not written", file=sys.stderr)
        return 1

    command = " ".join(["python3 tools/make_table.py", f"--detector {args.detector}",
                        f"--retention {args.retention}", f"--search-error {args.search_error}",
                        f"--out {args.out}"])
    text = render(rows, window, notes, command, [args.detector, args.retention, args.search_error])
    out = Path(args.out)
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except OSError as error:
        print(f"make_table: cannot write {out}: {error}", file=sys.stderr)
        return 1
    print(f"make_table: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
