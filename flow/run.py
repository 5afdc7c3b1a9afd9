#!/usr/bin/env python3
"""cal_ctrl through the stock ORFS flow, judged alone at its slow and fast corners."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("flow/config.mk")
WORK = Path("build/flow")
CORES = 2
DERATE_EARLY = 0.95
DERATE_LATE = 1.05

SETTINGS = ("DESIGN_NAME", "CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES", "SDC_FILE",
            "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "OPENSTA_EXE")

STA_SCRIPT = """\
foreach lib {{{libs}}} {{ read_liberty $lib }}
read_verilog {netlist}
link_design {design}
read_sdc {sdc}
set_propagated_clock [all_clocks]
set_timing_derate -early {early}
set_timing_derate -late {late}
read_spef {spef}

# A driver without parasitics is only harmless when nothing loads it.
proc load_count {{pin}} {{
  set net [$pin net]
  if {{$net eq "NULL"}} {{ return 0 }}
  set count 0
  set pins [$net connected_pin_iterator]
  while {{[$pins has_next]}} {{
    if {{[[$pins next] is_load]}} {{ incr count }}
  }}
  $pins finish
  return $count
}}
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
foreach line [split [sta::redirect_string_end] "\\n"] {{
  set name [string trim $line]
  if {{$name eq "" || [string match "Found *" $name]}} continue
  set pin [get_pins -quiet $name]
  if {{[llength $pin] != 1 || [load_count $pin] > 0}} {{ puts "unannotated load: $name" }}
}}

puts "== check_setup"
check_setup -verbose
puts "== setup"
report_checks -path_delay max -group_path_count 1 -digits 4
puts "== hold"
report_checks -path_delay min -group_path_count 1 -digits 4
puts "== end"
"""

SLACK_LINE = re.compile(r"^\s*(-?\d+\.(\d+))\s+slack \((MET|VIOLATED)\)\s*$")
DRC_HEADER = re.compile(r"^violation type: \S.*$")
DRC_BOX = re.compile(r"^\s+bbox = \(-?[\d.]+, -?[\d.]+\) - \(-?[\d.]+, -?[\d.]+\) on Layer \S+\s*$")
DRC_LOG = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class FlowError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def drc_count(report, log):
    """Violations in detailed_route's -output_drc report, checked against the router's last count."""
    count = 0
    boxed = True
    for number, line in enumerate(report.splitlines(), 1):
        if not line.strip():
            continue
        if DRC_HEADER.match(line):
            if not boxed:
                raise FlowError(f"DRC report line {number}: violation before it has no bbox")
            count += 1
            boxed = False
        elif count and line[0] in " \t":
            if DRC_BOX.match(line):
                boxed = True
            elif line.lstrip().startswith("bbox"):
                raise FlowError(f"DRC report line {number}: unreadable bbox: {line.strip()}")
        else:
            raise FlowError(f"DRC report line {number}: unexpected text: {line.strip()}")
    if not boxed:
        raise FlowError("DRC report: last violation has no bbox")

    totals = DRC_LOG.findall(log)
    if not totals:
        raise FlowError("detailed route log has no final violation count (DRT-0199)")
    if int(totals[-1]) != count:
        raise FlowError(f"DRC report lists {count} violations, the router's log {totals[-1]}")
    return count


def worst_slack(report):
    """Least slack over the paths of one report_checks section, in ns."""
    if "No paths found" in report:
        raise FlowError("report_checks found no paths")
    worst = None
    for line in report.splitlines():
        if "slack" not in line:
            continue
        found = SLACK_LINE.match(line)
        if not found:
            raise FlowError(f"unreadable slack line: {line.strip()}")
        text, decimals, status = found.groups()
        value = float(text)
        if status == "MET" and value < 0:
            raise FlowError(f"negative slack marked MET: {line.strip()}")
        if status == "VIOLATED" and not text.startswith("-"):
            raise FlowError(f"positive slack marked VIOLATED: {line.strip()}")
        if status == "VIOLATED" and value == 0:
            # Rounded to -0.0 it would read as met, so keep it one unit of the last digit below zero.
            value = -10.0 ** -len(decimals)
        worst = value if worst is None else min(worst, value)
    paths = len(re.findall(r"^Startpoint: ", report, re.MULTILINE))
    if worst is None or paths == 0:
        raise FlowError("report_checks gave no slack")
    if paths != len(re.findall(r"slack \(", report)):
        raise FlowError(f"report_checks has {paths} paths but a different number of slack lines")
    return worst


def sta_slacks(log):
    """Worst setup and hold slack from one corner's STA log."""
    problems = [line.strip() for line in log.splitlines()
                if line.startswith(("Error", "Warning", "unannotated load:"))]
    if problems:
        raise FlowError("STA: " + "; ".join(problems[:5]))
    sections = re.split(r"^== (\w+)\s*$", log, flags=re.MULTILINE)
    names = sections[1::2]
    if names != ["check_setup", "setup", "hold", "end"]:
        raise FlowError(f"STA log is incomplete (sections {names})")
    if sections[2].strip():
        raise FlowError("check_setup: " + sections[2].strip().splitlines()[0])
    return worst_slack(sections[4]), worst_slack(sections[6])


def run(command, log_path, env=None):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if result.returncode != 0:
        tail = read(log_path).splitlines()[-20:]
        raise FlowError(f"{command[0]} failed ({result.returncode}), see {log_path}:\n" + "\n".join(tail))


def flow_settings(make, env):
    result = subprocess.run(make + ["-s", "--no-print-directory"] + [f"print-{name}" for name in SETTINGS],
                            capture_output=True, text=True, env=env, cwd=ROOT)
    if result.returncode != 0:
        raise FlowError("ORFS settings: " + (result.stderr.strip() or result.stdout.strip()))
    settings = {}
    for line in result.stdout.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in SETTINGS:
            settings[name] = value.strip()
    missing = [name for name in SETTINGS if not settings.get(name)]
    if missing:
        raise FlowError("ORFS settings missing: " + " ".join(missing))
    return settings


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at ORFS's flow folder")

    # make runs from FLOW_HOME, so every path it gets is absolute
    work = ROOT / WORK
    env = {name: value for name, value in os.environ.items()
           if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={CORES}"]
    settings = flow_settings(make, env)
    if settings["CORNERS"].split() != ["slow", "fast"]:
        raise FlowError(f"CORNERS is '{settings['CORNERS']}', not 'slow fast'")
    for name in ("SLOW_LIB_FILES", "FAST_LIB_FILES"):
        for lib in settings[name].split():
            if not Path(lib).is_file():
                raise FlowError(f"{name}: no file {lib}")

    # fresh run: ORFS does not notice a changed config
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    run(make + ["finish"], work / "flow.log", env)

    results = Path(settings["RESULTS_DIR"])
    violations = drc_count(read(Path(settings["REPORTS_DIR"]) / "5_route_drc.rpt"),
                           read(Path(settings["LOG_DIR"]) / "5_2_route.log"))

    for name in ("6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {results / name}")

    figures = {"drc_violations": str(violations)}
    for corner in ("slow", "fast"):
        script = work / f"sta_{corner}.tcl"
        script.write_text(STA_SCRIPT.format(
            libs=settings[f"{corner.upper()}_LIB_FILES"], netlist=results / "6_final.v",
            design=settings["DESIGN_NAME"], sdc=settings["SDC_FILE"], spef=results / "6_final.spef",
            early=DERATE_EARLY, late=DERATE_LATE))
        log_path = work / f"sta_{corner}.log"
        run([settings["OPENSTA_EXE"], "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
            log_path)
        setup, hold = sta_slacks(read(log_path))
        figures[f"setup_slack_{corner}_ns"] = f"{setup:.4f}"
        figures[f"hold_slack_{corner}_ns"] = f"{hold:.4f}"

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
