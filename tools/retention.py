#!/usr/bin/env python3
"""Retention of the gain cell at 105 C over process and supply.

Runs benches/retention.sp on the kit's own corner sections, which the
signoff corners do not cover at 105 C and both supplies, and writes
tools/retention.csv.
"""

import argparse
import concurrent.futures
import csv
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = (1.62, 1.98)
TEMP = 105
# figure printed by the deck, and the data value it belongs to
FIGURES = {
    "retention_one_us": "1",
    "retention_zero_us": "0",
    "retention_zero_disturbed_us": "0_disturbed",
}
# the deck's hold windows, in us, for holds that never cross their limit
HORIZON_US = {"1": 2000.0, "0": 2000.0, "0_disturbed": 300.0}
LEVELS = ("sn_one_written", "sn_zero_written", "sn_fail_one", "sn_fail_zero",
          "sn_disturbed_early")
# first instant at which the deck judges a hold, in us
FIRST_JUDGED_US = 0.02


class RetentionError(RuntimeError):
    pass


def build_deck(process, vdd, pdk_root):
    body = (ROOT / "benches" / "retention.sp").read_text().splitlines()
    if not body or not body[0].startswith("*"):
        raise RetentionError("benches/retention.sp has no title line")
    lib = pathlib.Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise RetentionError(f"no model library at {lib}")
    header = [
        f"* retention at {process}, {vdd} V, {TEMP} C",
        f".lib {lib} {process}",
        f".temp {TEMP}",
        f".param vdd={vdd}",
        ".option method=gear",
        f".include {ROOT / 'circuits' / 'gc_bitcell.sp'}",
    ]
    return "\n".join(header + body[1:]) + "\n"


def parse_log(text):
    """Return the retention figures and storage levels found in an ngspice log."""
    if "ngspice" not in text.lower() and "circuit:" not in text.lower():
        raise RetentionError("not an ngspice log")
    figures = {}
    for name in FIGURES:
        match = re.search(rf"^{name} = (\S*)\s*$", text, re.M)
        if match is None:
            raise RetentionError(f"log has no line for {name}: the run stopped early")
        value = match.group(1)
        figures[name] = float(value) if value else None
    for name in LEVELS:
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if match is None:
            raise RetentionError(f"log has no measure {name}")
        figures[name] = float(match.group(1))
    return figures


def rows_for(process, vdd, figures):
    rows = []
    for name, data in FIGURES.items():
        value = figures[name]
        if value is not None and value <= 0:
            raise RetentionError(f"{name} is {value} at {process} {vdd} V")
        status = "measured" if value is not None else "lower_bound"
        one = data == "1"
        # A disturbed 0 that is past its limit within the first cycles never
        # crosses it later, so the deck finds no crossing at all.
        if data == "0_disturbed" and value is None and \
                figures["sn_disturbed_early"] >= figures["sn_fail_zero"]:
            value, status = FIRST_JUDGED_US, "fails_at_once"
        written = figures["sn_one_written" if one else "sn_zero_written"]
        limit = figures["sn_fail_one" if one else "sn_fail_zero"]
        if (written <= limit) if one else (written >= limit):
            raise RetentionError(f"a fresh {data[0]} at {process} {vdd} V already misses the read "
                                 f"limit (SN {written:.3f} V, limit {limit:.3f} V)")
        rows.append({
            "process": process,
            "vdd": vdd,
            "temp": TEMP,
            "data": data,
            "retention_us": f"{value if value is not None else HORIZON_US[data]:.4g}",
            "status": status,
            "sn_written_v": f"{written:.3f}",
            "sn_fail_v": f"{limit:.3f}",
        })
    return rows


def run_case(process, vdd, workdir, pdk_root):
    folder = pathlib.Path(workdir) / f"{process}_{vdd}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    deck = folder / "run.sp"
    deck.write_text(build_deck(process, vdd, pdk_root))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise RetentionError(f"ngspice failed at {process} {vdd} V, see {folder / 'run.log'}")
    return rows_for(process, vdd, parse_log(log))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--workdir", default="/tmp/memory/retention")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--output", default=str(ROOT / "tools" / "retention.csv"))
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RetentionError("PDK_ROOT is not set")

    cases = [(p, v) for p in PROCESSES for v in SUPPLIES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda c: run_case(*c, args.workdir, pdk_root), cases))

    fields = ["process", "vdd", "temp", "data", "retention_us", "status",
              "sn_written_v", "sn_fail_v"]
    with open(args.output, "w", newline="") as handle:
        handle.write("# generated by tools/retention.py: benches/retention.sp on the kit's "
                     "sky130.lib.spice sections at 105 C, schematic\n")
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for rows in results:
            writer.writerows(rows)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RetentionError as error:
        sys.exit(f"retention: {error}")
