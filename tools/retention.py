#!/usr/bin/env python3
"""Retention of a stored 1 and a stored 0 at 105 C, from transient reads of mem_core.

    python3 tools/retention.py [--jobs 3] [--workdir DIR] [--output tools/retention.csv]

Every row of the array is written with a checkerboard, the clock stops, and row k is read once
after a hold of HOLDS_US[k]. Each read is a real one: floating storage nodes, the RWL edge of the
row driver and SAE from the row's own replica cell. At the SAE edge of each read the margin of a
column is VREF - RBL for a stored 1 and RBL - VREF for a stored 0. Retention of a value ends
where its worst column's margin falls below LIMIT_MV, interpolated in log time between the reads
on either side. A value that still clears the limit at the last read gets that hold as a lower
bound.

A 0 also rises faster while writes to other rows pulse its WBL. For that case the rise of the
failing 0's storage node, from the first read to its retention, is read off the array run, and
benches/retention_disturbed.sp holds two single cells at 0 until each has risen that far from its
level at the first read, one with its WBL idle and one pulsed every cycle. The array's 0
retention times the ratio of the two is the row 0_disturbed.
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

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from bit_errors import MeasureError, read_wrdata  # noqa: E402
from sense_margin import margins  # noqa: E402

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = (1.62, 1.98)
TEMP = 105
ROWS = 16
HOLDS_US = (2, 5, 10, 15, 20, 30, 40, 50, 60, 80, 100, 120, 150, 200, 250, 300)
PERIOD_NS = 20.0
WRITE_START_NS = 10.0

# 50 mV, the latch's mean offset and three sigma of it, both bounded from the 40-sample
# sense_offset run at ff (mean -10.0 mV, sigma 8.99 mV)
OFFSET_MEAN_MV = 10.0
OFFSET_SIGMA_MV = 10.0
LIMIT_MV = 50.0 + OFFSET_MEAN_MV + 3 * OFFSET_SIGMA_MV

CELLS = ("gc_bitcell", "gc_array", "sense_column", "write_driver", "wl_driver", "ctrl_timing", "replica_sense")


# The kit's pfet_01v8_hvt bin inside sky130_fd_sc_hd__dlygate4sd3_1 fails BSIM4's parameter
# check at ss, so model checks are off, as in signoff's own runs.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class RetentionError(RuntimeError):
    pass


def word(row):
    """Checkerboard: even rows 0xaaaa, odd rows 0x5555."""
    return 0xAAAA if row % 2 == 0 else 0x5555


def edges_ns():
    """Rising clock edges: sixteen writes, then one read a row after its hold."""
    writes = [WRITE_START_NS + PERIOD_NS * row for row in range(ROWS)]
    end = writes[-1] + PERIOD_NS
    reads = [end + hold * 1000.0 for hold in HOLDS_US]
    return writes, reads


def pwl(points, vdd):
    """A PWL source body from (time_ns, level) steps with 100 ps edges."""
    parts = ["0", f"{points[0][1] * vdd:g}"]
    level = points[0][1]
    for time, value in points[1:]:
        if value == level:
            continue
        parts += [f"{time:.3f}n", f"{level * vdd:g}", f"{time + 0.1:.3f}n", f"{value * vdd:g}"]
        level = value
    return "pwl(" + " ".join(parts) + ")"


def stimulus(vdd, writes=None, reads=None):
    """stimulus.inc: clock pulses at every edge, commands set 9 ns ahead of their edge.

    Row k is written at writes[k] and read at reads[k], by default the edges of edges_ns().
    """
    if writes is None or reads is None:
        writes, reads = edges_ns()
    clock = [(0.0, 0)]
    for edge in writes + reads:
        clock += [(edge, 1), (edge + PERIOD_NS / 2, 0)]
    write_enable = [(0.0, 1), (reads[0] - 9, 0)]
    read_enable = [(0.0, 0), (reads[0] - 9, 1)]
    address = [[(0.0, 0)] for _ in range(4)]
    even, odd = [(0.0, 0)], [(0.0, 0)]
    for row, edge in enumerate(writes):
        for bit in range(4):
            address[bit].append((edge - 9, row >> bit & 1))
        even.append((edge - 9, word(row) & 1))
        odd.append((edge - 9, word(row) >> 1 & 1))
    for row, edge in enumerate(reads):
        for bit in range(4):
            address[bit].append((edge - 9, row >> bit & 1))
    lines = [
        f"Vclk clk_src 0 {pwl(clock, vdd)}",
        f"Ven en_src 0 {vdd:g}",
        f"Vwe we_src 0 {pwl(write_enable, vdd)}",
        f"Vre re_src 0 {pwl(read_enable, vdd)}",
        *(f"Vaddr{bit} addr{bit}_src 0 {pwl(address[bit], vdd)}" for bit in range(4)),
        f"Vd_even d_even_src 0 {pwl(even, vdd)}",
        f"Vd_odd d_odd_src 0 {pwl(odd, vdd)}",
        f".csparam tstop={(reads[-1] + PERIOD_NS) * 1e-9:.9g}",
    ]
    return "\n".join(lines) + "\n"


def build_deck(process, vdd, pdk_root, bench="retention.sp", extra=()):
    body = (ROOT / "benches" / bench).read_text().splitlines()
    if not body or not body[0].startswith("*"):
        raise RetentionError(f"benches/{bench} has no title line")
    lib = pathlib.Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    cells = pathlib.Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    for path in (lib, cells):
        if not path.is_file():
            raise RetentionError(f"no kit file at {path}")
    header = [
        f"* retention at {process}, {vdd} V, {TEMP} C",
        f".lib {lib} {process}",
        f".include {cells}",
        f".temp {TEMP}",
        f".param vdd={vdd}",
        ".option method=gear klu",
        *(f".include {ROOT / 'circuits' / (cell + '.sp')}" for cell in CELLS),
        f".include {ROOT / 'circuits' / 'mem_core.sp'}",
        *extra,
    ]
    return "\n".join(header + body[1:]) + "\n"


def crossing(holds, values, limit):
    """First hold where values drop below limit, interpolated in log time; None if never.

    A value already below the limit at the first hold raises RetentionError.
    """
    if values[0] < limit:
        raise RetentionError(f"margin {values[0]:.1f} mV already below {limit:.1f} mV after {holds[0]} us")
    for index in range(1, len(holds)):
        if values[index] < limit:
            earlier, later = values[index - 1], values[index]
            share = (earlier - limit) / (earlier - later)
            low, high = math.log(holds[index - 1]), math.log(holds[index])
            return math.exp(low + share * (high - low))
    return None


def worst_by_value(path, vdd):
    """Per read, the least margin (mV) of the columns holding a 1 and of those holding a 0."""
    words = [word(row) for row in range(ROWS)]
    table = margins(path, words, vdd)
    ones, zeros = [], []
    for read, stored in enumerate(words):
        bits = [stored >> column & 1 for column in range(16)]
        ones.append(1000 * min(table[read][c] for c in range(16) if bits[c]))
        zeros.append(1000 * min(table[read][c] for c in range(16) if not bits[c]))
    return ones, zeros


def storage_level(holds, levels, retention):
    """Storage level of the 0 at its retention, interpolated in log time between reads."""
    for index in range(1, len(holds)):
        if holds[index] >= retention:
            low, high = math.log(holds[index - 1]), math.log(holds[index])
            share = (math.log(retention) - low) / (high - low)
            return levels[index - 1] + share * (levels[index] - levels[index - 1])
    return levels[-1]


def zero_levels(path):
    """Storage level (V) of each row's watched 0, 1 ns before its read edge."""
    names = [f"sn_r{row}_c{0 if row % 2 == 0 else 1}" for row in range(ROWS)]
    time, values = read_wrdata(path, names)
    _, reads = edges_ns()
    return [float(np.interp((edge - 1) * 1e-9, time, values[row])) for row, edge in enumerate(reads)]


def rows_for(process, vdd, ones, zeros, disturbed=None, holds=HOLDS_US):
    rows = []
    for data, values in (("1", ones), ("0", zeros)):
        found = crossing(holds, values, LIMIT_MV)
        rows.append({
            "process": process,
            "vdd": vdd,
            "temp": TEMP,
            "data": data,
            "retention_us": f"{found if found is not None else holds[-1]:.4g}",
            "status": "measured" if found is not None else "lower_bound",
            "margin_first_mv": f"{values[0]:.1f}",
            "margin_last_mv": f"{values[-1]:.1f}",
        })
    if disturbed is not None:
        zero = rows[-1]
        rows.append({**zero, "data": "0_disturbed", "retention_us": f"{float(zero['retention_us']) * disturbed:.4g}",
                     "margin_first_mv": "", "margin_last_mv": ""})
    return rows


def disturbed_ratio(process, vdd, rise, horizon_us, folder, pdk_root):
    """Time for a 0 with its WBL pulsed to rise by rise (V), over the time with its WBL idle."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "run.sp"
    deck.write_text(build_deck(process, vdd, pdk_root, "retention_disturbed.sp",
                               [f".csparam sn_rise={rise:.4f}", f".csparam t_start={HOLDS_US[0] * 1e-6:.6g}",
                                f".csparam tstop={horizon_us * 3e-6:.6g}"]))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    figures = {}
    for name in ("idle_us", "pulsed_us"):
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
        if result.returncode != 0 or len(found) != 1:
            raise RetentionError(f"disturbed hold at {process} {vdd} V gave no {name}, see {folder / 'run.log'}")
        figures[name] = float(found[0])
    if not 0 < figures["pulsed_us"] <= figures["idle_us"]:
        raise RetentionError(f"disturbed hold at {process} {vdd} V: pulsed {figures['pulsed_us']} us, "
                             f"idle {figures['idle_us']} us")
    return figures["pulsed_us"] / figures["idle_us"]


def run_case(process, vdd, workdir, pdk_root, reuse=False):
    folder = pathlib.Path(workdir) / f"{process}_{vdd}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "stimulus.inc").write_text(stimulus(vdd))
    deck = folder / "run.sp"
    text = build_deck(process, vdd, pdk_root)
    waves = [folder / "retention_rbl.txt", folder / "retention_sn.txt"]
    done = folder / "done.sp"
    # --reuse keeps an array run whose deck is unchanged and whose waves are there
    if not (reuse and done.is_file() and done.read_text() == text and all(path.is_file() for path in waves)):
        for path in waves + [done]:
            path.unlink(missing_ok=True)
        deck.write_text(text)
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
        (folder / "run.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise RetentionError(f"ngspice failed at {process} {vdd} V, see {folder / 'run.log'}")
        done.write_text(text)
    try:
        ones, zeros = worst_by_value(folder / "retention_rbl.txt", vdd)
        levels = zero_levels(folder / "retention_sn.txt")
    except MeasureError as error:
        raise RetentionError(f"{process} {vdd} V: {error}") from None
    found = crossing(HOLDS_US, zeros, LIMIT_MV)
    retention = found if found is not None else HOLDS_US[-1]
    rise = storage_level(HOLDS_US, levels, retention) - levels[0]
    if rise <= 0:
        raise RetentionError(f"{process} {vdd} V: the watched 0 did not rise ({rise:.3f} V) before its retention")
    ratio = disturbed_ratio(process, vdd, rise, retention, folder / "disturbed", pdk_root)
    return rows_for(process, vdd, ones, zeros, ratio), (process, vdd, ones, zeros)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--workdir", default="/tmp/rasp-keeper/retention")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--output", default=str(ROOT / "tools" / "retention.csv"))
    parser.add_argument("--only", help="one case, as PROCESS:VDD, printed and not written")
    parser.add_argument("--reuse", action="store_true", help="keep finished array runs in --workdir")
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RetentionError("PDK_ROOT is not set")

    cases = [(p, v) for p in PROCESSES for v in SUPPLIES]
    if args.only:
        process, _, vdd = args.only.partition(":")
        cases = [(process, float(vdd))]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda case: run_case(*case, args.workdir, pdk_root, args.reuse), cases))

    for _, (process, vdd, ones, zeros) in results:
        print(f"{process} {vdd} V: margins of the worst 1 (mV) " + " ".join(f"{v:.0f}" for v in ones))
        print(f"{process} {vdd} V: margins of the worst 0 (mV) " + " ".join(f"{v:.0f}" for v in zeros))
    if args.only:
        return 0
    fields = ["process", "vdd", "temp", "data", "retention_us", "status", "margin_first_mv", "margin_last_mv"]
    with open(args.output, "w", newline="") as handle:
        handle.write("# generated by tools/retention.py (python3 tools/retention.py): transient reads of "
                     f"mem_core after holds of {HOLDS_US[0]} to {HOLDS_US[-1]} us at 105 C, limit {LIMIT_MV:g} mV, "
                     "kit sky130.lib.spice sections, schematic; 0_disturbed scaled by "
                     "benches/retention_disturbed.sp\n")
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for rows, _ in results:
            writer.writerows(rows)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RetentionError as error:
        sys.exit(f"retention: {error}")
