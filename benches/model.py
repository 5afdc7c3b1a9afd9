#!/usr/bin/env python3
"""model: block runs for the real-number model, its retention in Icarus, and the transistors' at the same corner.

A signoff command bench; `--parameters` stops after the block runs and the model's nominal run.
"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import retention  # noqa: E402
import retention_model  # noqa: E402
from bit_errors import MeasureError, read_wrdata, rising_edges  # noqa: E402
from sense_margin import margins  # noqa: E402

LIMIT_MV = retention.LIMIT_MV
SHIFT = 0.02  # V, the threshold step of benches/model_write.sp and of the leakage run
TEMP_ZERO = 273.15
BOLTZMANN_OVER_CHARGE = 8.617333e-5

# rows of benches/model_read.sp and their clock edges
READ_ROWS = (1, 2, 3, 4, 5, 6)
READ_EDGES_NS = (30.0, 50.0, 70.0, 90.0, 110.0, 130.0)

# transistor reads around the model's retention
BRACKET = (0.6, 0.75, 0.9, 1.05, 1.25, 1.6)
WRITE_START_NS = 10.0
PERIOD_NS = 20.0

# kit mismatch: sigma = coefficient / sqrt(W L), and the nfet's own geometry factor
# (continuous/models_global.spice and models_fet.spice)
WRITE_SIZE = (0.42, 0.75)
READ_SIZE = (0.42, 0.5)

class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff")
    return value


# the array in the netlist

def array_text(netlist):
    found = re.search(r"(?ims)^\.subckt\s+gc_array\b.*?^\.ends", netlist)
    if not found:
        raise BenchError("no gc_array in the netlist")
    return found[0]


def write_device(array, row, column):
    """(instance, model, SN is its drain) of one cell's write pfet, extracted or schematic."""
    node = f"sn_r{row}_c{column}"
    if re.search(r"(?im)^x\S*\s.*\bgc_bitcell\s*$", array):
        # Xwrite WBL WWL SN VDD in circuits/gc_bitcell.sp
        return f"xcell_r{row}_c{column}.xwrite", "sky130_fd_pr__pfet_01v8", False
    found = []
    for line in array.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or "pfet" not in words[5].lower():
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        if gate == f"wwl{row}" and node in (drain, source):
            found.append((words[0].lower(), words[5].lower(), drain == node))
    if len(found) != 1:
        raise BenchError(f"{len(found)} pfets gated by WWL{row} touch {node} in gc_array, not one")
    return found[0]


def read_device(array, row, column):
    """(instance, model) of one cell's read nfet, the device whose gate is its storage node."""
    node = f"sn_r{row}_c{column}"
    if re.search(r"(?im)^x\S*\s.*\bgc_bitcell\s*$", array):
        return f"xcell_r{row}_c{column}.xread", "sky130_fd_pr__nfet_01v8"
    found = [(words[0].lower(), words[5].lower()) for words in (line.split() for line in array.splitlines())
             if len(words) >= 6 and words[0].lower().startswith("x") and "nfet" in words[5].lower()
             and words[2].lower() == node]
    if len(found) != 1:
        raise BenchError(f"{len(found)} nfets have {node} as their gate in gc_array, not one")
    return found[0]


def device_path(prefix, device):
    instance, model = device[:2]
    return f"m.{prefix}.{instance}.m{model}"


def probe_array(array, row, column):
    """gc_array with one storage node brought out as its last port, named gc_array_probe."""
    node = f"sn_r{row}_c{column}"
    lines = array.splitlines()
    first = lines.pop(0)
    while lines and lines[0].startswith("+"):
        first += " " + lines.pop(0)[1:].strip()
    words = first.split()
    if len(words) < 3 or words[0].lower() != ".subckt" or words[1].lower() != "gc_array":
        raise BenchError("gc_array's .subckt line not found")
    if node in (word.lower() for word in words[2:]):
        raise BenchError(f"{node} is already a port of gc_array")
    if not any(node in line.lower().split() for line in lines):
        raise BenchError(f"no node {node} in gc_array")
    return "\n".join([" ".join([".subckt gc_array_probe", *words[2:], node]), *lines]) + "\n"


# decks

class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.seconds = {}

    def run(self, name, body, extra=""):
        """Run one deck built from the header, the netlist and body; returns its log."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(self.header)
        body = body.replace("../circuits/", str(ROOT / "circuits") + "/")
        (folder / "bench.spice").write_text(body)
        deck = folder / "run.sp"
        deck.write_text(f"* {name}\n.include header.spice\n.include {self.netlist}\n{extra}"
                        ".include bench.spice\n.end\n")
        start = time.monotonic()
        with open(folder / "run.log", "w") as stream:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL)
        self.seconds[name] = time.monotonic() - start
        log = (folder / "run.log").read_text(errors="replace")
        bad = [line for line in log.splitlines() if re.match(r"(?i)^\s*(error|fatal)\b", line)]
        if done.returncode or bad:
            raise BenchError(f"ngspice failed in {folder}: {(bad or [f'exit {done.returncode}'])[0]}")
        return folder, log


def echoed(log, pattern, names):
    """Figures echoed as `PATTERN NAME = VALUE`, each exactly once."""
    found = {}
    for name in names:
        hits = re.findall(rf"(?m)^{pattern}{re.escape(name)} = (\S+)\s*$", log)
        if len(hits) != 1:
            raise BenchError(f"{len(hits)} values of {pattern}{name} in the log")
        try:
            found[name] = float(hits[0])
        except ValueError:
            raise BenchError(f"{pattern}{name} = {hits[0]} is not a number") from None
    return found


# a. written levels and idle bias

WRITE_NODES = ["xarray.sn_r5_c0", "xarray.sn_r5_c1", "xarray.sn_r5_c2", "xarray.sn_r5_c3", "xarray.sn_r5_c4",
               "xarray.sn_r5_c5", "wwl5", "rwl5", "wbl0", "rbl0", "wbl_rep", "rbl_rep"]


def write_run(runner, array):
    body = (ROOT / "benches/model_write.sp").read_text()
    for key, column in (("UP_ONE", 2), ("UP_ZERO", 3), ("DOWN_ONE", 4), ("DOWN_ZERO", 5)):
        body = body.replace(f"@{key}", "@" + device_path("xmem.xarray", write_device(array, 5, column)))
    _, log = runner.run("write", body)
    if echoed(log, "", ["missing_measures"])["missing_measures"] != 0:
        raise BenchError("the write run missed a measure")
    level = echoed(log, "level ", WRITE_NODES)
    return {
        "written_one": level["xarray.sn_r5_c0"],
        "written_zero": level["xarray.sn_r5_c1"],
        # columns 2 and 3 have 20 mV more threshold, columns 4 and 5 20 mV less
        "written_one_slope": (level["xarray.sn_r5_c2"] - level["xarray.sn_r5_c4"]) / (2 * SHIFT),
        "written_zero_slope": (level["xarray.sn_r5_c3"] - level["xarray.sn_r5_c5"]) / (2 * SHIFT),
        "wwl": level["wwl5"], "rwl": level["rwl5"], "wbl": level["wbl0"], "rbl": level["rbl0"],
        "wbl_rep": level["wbl_rep"], "rbl_rep": level["rbl_rep"],
    }


# b. leakage and capacitance of one storage node

def leak_run(runner, array, bias, vdd):
    device = write_device(array, 5, 0)
    top = max(vdd + 0.8, bias["written_one"] + 0.1)
    capacitance_levels = " ".join(f"{level:.3f}" for level in np.arange(0.0, top + 1e-9, 0.05))
    body = (ROOT / "benches/model_leak.sp").read_text()
    body = body.replace("@CHANNEL", "@" + device_path("xarray", device))
    body = body.replace("@TOP", f"{top:.3f}").replace("@LEVELS", capacitance_levels)
    extra = (f".param wwl_idle={bias['wwl']:.5f} rwl_idle={bias['rwl']:.5f} wbl_idle={bias['wbl']:.5f} "
             f"rbl_idle={bias['rbl']:.5f} wbl_rep_idle={bias['wbl_rep']:.5f} rbl_rep_idle={bias['rbl_rep']:.5f}\n"
             ".include probe.spice\n")
    folder = runner.folder / "leak"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "probe.spice").write_text(probe_array(array, 5, 0))
    folder, log = runner.run("leak", body, extra)
    try:
        level, (total, channel) = read_wrdata(folder / "model_leak.txt", ["i(vsn)", "id"])
        shifted_level, (shifted,) = read_wrdata(folder / "model_leak_shifted.txt", ["id"])
    except MeasureError as error:
        raise BenchError(str(error)) from None
    if len(level) != len(shifted_level) or not np.allclose(level, shifted_level):
        raise BenchError("the two leakage sweeps have different levels")
    _, _, storage_is_drain = device
    sign = -1.0 if storage_is_drain else 1.0
    channel_in = sign * channel
    shifted_in = sign * shifted
    rest = total - channel_in

    # n UT of the channel from the 20 mV step, where a 1 sits (VDD)
    ratio = np.interp(vdd, level, channel_in) / np.interp(vdd, level, shifted_in)
    if not ratio > 1:
        raise BenchError(f"the write device's channel did not fall with 20 mV more threshold (ratio {ratio:.4g})")
    swing = SHIFT / math.log(ratio)

    capacitance = []
    for found in re.findall(r"(?m)^capacitance (\S+) (\S+)\s*$", log):
        try:
            capacitance.append((float(found[0]), float(found[1])))
        except ValueError:
            raise BenchError(f"capacitance line {found} is not two numbers") from None
    if len(capacitance) != len(capacitance_levels.split()):
        raise BenchError(f"{len(capacitance)} capacitance points, expected {len(capacitance_levels.split())}")
    return {
        "channel": list(zip(level, channel_in)),
        "rest": list(zip(level, rest)),
        "capacitance": capacitance,
        "subthreshold_swing": swing,
    }


# c. read map

# read devices shifted in each 0 row of the read map, by column: two 0s and two 1s are read through
# a device READ_STEP harder to turn on and two of each through one READ_STEP easier. The columns
# swap roles from row to row, because the drawn columns differ by up to 30 mV of swing.
READ_STEP = 0.03
ZERO_PLAIN, ZERO_SHIFTED = (1, 5, 9, 13), ((3, 11), (7, 15))
ONE_PLAIN, ONE_SHIFTED = (0, 4, 8, 12), ((2, 10), (6, 14))
SHIFT_SPAN = 0.1


def shifted_columns(index, shifted):
    """(harder, easier) columns of the index-th 0 row."""
    return shifted if index % 2 == 0 else shifted[::-1]


def read_rows(runner, name, rows, replica_level, shifts, array, vdd):
    """Read rows 1 to 6, whose storage nodes start at rows[row][column] and whose read devices
    are shifted by shifts[(row, column)]; returns the measured (row, column, level, swing) of every
    cell and the reference's drop below VDD at each SAE."""
    ic = [f".ic v(xmem.xarray.sn_r{row}_c{column})={level:.5f}"
          for row in READ_ROWS for column, level in enumerate(rows[row])]
    ic += [f".ic v(xmem.xarray.sn_rep_r{row})={replica_level:.5f}" for row in READ_ROWS]
    alters = []
    for index, ((row, column), shift) in enumerate(sorted(shifts.items())):
        path = device_path("xmem.xarray", read_device(array, row, column))
        alters += [f"let shifted{index} = @{path}[delvto] + {shift:.4f}", f"alter @{path}[delvto] = shifted{index}"]
    nodes = " ".join(f"v(xmem.xarray.sn_r{row}_c{column})" for row in READ_ROWS for column in range(16))
    body = (ROOT / "benches/model_read.sp").read_text().replace("@LADDER_NODES", nodes)
    body = body.replace("@ALTERS", "\n".join(alters))
    folder, _ = runner.run(name, body, "\n".join(ic) + "\n")
    try:
        names = [f"rbl{column}" for column in range(16)] + ["vref_column", "sae"]
        time_rbl, values = read_wrdata(folder / "model_read_rbl.txt", names)
        time_sn, storage = read_wrdata(folder / "model_read_sn.txt",
                                       [f"sn_r{row}_c{column}" for row in READ_ROWS for column in range(16)])
    except MeasureError as error:
        raise BenchError(str(error)) from None
    edges = rising_edges(time_rbl, values[17], vdd / 2)
    if len(edges) != len(READ_ROWS):
        raise BenchError(f"{len(edges)} SAE edges in {folder}, expected {len(READ_ROWS)}")
    cells, drops = [], []
    for index, (row, edge) in enumerate(zip(READ_ROWS, edges)):
        clock = READ_EDGES_NS[index] * 1e-9
        if not clock < edge < clock + PERIOD_NS * 1e-9:
            raise BenchError(f"SAE of the read of row {row} at {edge * 1e9:.2f} ns, outside its cycle")
        drops.append(vdd - float(np.interp(edge, time_rbl, values[16])))
        for column in range(16):
            # the level just before the clock edge, ahead of any coupling from the read
            level = float(np.interp(clock - 0.5e-9, time_sn, storage[index * 16 + column]))
            cells.append((row, column, level, vdd - float(np.interp(edge, time_rbl, values[column]))))
    return cells, drops


def mean_point(cells, row, columns):
    found = [(level, swing) for cell_row, column, level, swing in cells if cell_row == row and column in columns]
    return float(np.mean([level for level, _ in found])), float(np.mean([swing for _, swing in found]))


def zero_crossing(points, threshold):
    """Level where the 0's swing first rises through threshold, interpolated linearly."""
    for (low, below), (high, above) in zip(points, points[1:]):
        if below <= threshold < above:
            return low + (high - low) * (threshold - below) / (above - below)
    return None


def fitted_slope(points, level, span=SHIFT_SPAN):
    """d swing / d level at level, from a parabola through the points within span of it."""
    near = [(x, y) for x, y in points if abs(x - level) <= span]
    if len(near) < 4:
        raise BenchError(f"{len(near)} read map points within {span * 1000:.0f} mV of {level:.3f} V, too few "
                         "for a slope")
    levels, swings = zip(*near)
    curve = np.polyfit(np.array(levels) - level, swings, 2)
    return float(curve[1])


def read_shift(points, level, samples, span=SHIFT_SPAN):
    """k at level: a read device dVt harder to turn on reads its level L as L - k dVt.

    Each sample is (level, swing through a device READ_STEP harder, swing through one READ_STEP
    easier), from one row. k is the swing's change with the threshold over its change with the
    level, fitted over all samples, whose columns swap roles so that their own differences cancel."""
    across, along = [], []
    for sample_level, harder, easier in samples:
        across.append((easier - harder) / (2 * READ_STEP))
        along.append(fitted_slope(points, sample_level, span))
    along = np.array(along)
    if np.min(np.abs(along)) < 0.05:
        raise BenchError(f"the read map is too flat near {level:.3f} V to show the read device's threshold")
    return float(np.dot(across, along) / np.dot(along, along))


def read_map(runner, bias, settled_one, array, vdd):
    """The swing table from a coarse ladder of 0 levels, a fine one around the 0's failure and a
    ladder of 1 levels, and the equivalent level shift of a read device's threshold.

    Every 0 row holds its eight 0s at one level beside eight settled 1s, as a checkerboard row does
    while it ages, because the 0s' own read current raises the read source with them."""
    low = max(0.0, bias["written_zero"] - 0.1)
    coarse = list(np.linspace(low, vdd - 0.1, 4))
    one_low = vdd - 0.1
    one_high = max(bias["written_one"] + 0.1, one_low + 0.3)
    ones = list(np.linspace(one_low, one_high, 16))

    def shifts_of(rows):
        found = {}
        for index, row in enumerate(rows):
            for shifted in (ZERO_SHIFTED, ONE_SHIFTED):
                harder, easier = shifted_columns(index, shifted)
                found.update({(row, column): READ_STEP for column in harder})
                found.update({(row, column): -READ_STEP for column in easier})
        return found

    def shifted_of(cells, rows, plain, shifted):
        found = []
        for index, row in enumerate(rows):
            harder, easier = shifted_columns(index, shifted)
            found.append((mean_point(cells, row, plain)[0], mean_point(cells, row, harder)[1],
                          mean_point(cells, row, easier)[1]))
        return found

    rows = {}
    for index, row in enumerate(READ_ROWS[:4]):
        rows[row] = [coarse[index] if column % 2 else settled_one for column in range(16)]
    for index, row in enumerate(READ_ROWS[4:]):
        rows[row] = [ones[index * 8 + column // 2] if column % 2 == 0 else bias["written_zero"] for column in range(16)]
    cells, drops = read_rows(runner, "read_coarse", rows, settled_one, shifts_of(READ_ROWS[:4]), array, vdd)
    coarse_points = [mean_point(cells, row, ZERO_PLAIN) for row in READ_ROWS[:4]]
    one_points = [(level, swing) for row, column, level, swing in cells if row in READ_ROWS[4:] and column % 2 == 0]
    settled_samples = shifted_of(cells, READ_ROWS[:4], ONE_PLAIN, ONE_SHIFTED)

    # six 0 levels 24 mV apart around the coarse estimate of the failure
    threshold = float(np.mean(drops)) - LIMIT_MV / 1000.0
    centre = zero_crossing(coarse_points, threshold)
    if centre is None:
        centre = coarse[0] if coarse_points[0][1] >= threshold else coarse[-1]
    fine = [max(0.0, centre + 0.024 * (index - 2.5)) for index in range(6)]
    rows = {row: [fine[index] if column % 2 else settled_one for column in range(16)]
            for index, row in enumerate(READ_ROWS)}
    cells, more_drops = read_rows(runner, "read_fine", rows, settled_one, shifts_of(READ_ROWS), array, vdd)
    fine_points = [mean_point(cells, row, ZERO_PLAIN) for row in READ_ROWS]
    zero_samples = shifted_of(cells, READ_ROWS, ZERO_PLAIN, ZERO_SHIFTED)
    settled_samples += shifted_of(cells, READ_ROWS, ONE_PLAIN, ONE_SHIFTED)

    table = []
    for level, swing in sorted(coarse_points + fine_points + one_points):
        if table and level - table[-1][0] < 1e-3:
            continue
        table.append((level, swing))

    # k where it matters: around the 0's failure, from the fine rows, and at the settled 1, from
    # the 1s of all ten 0 rows
    centre = float(np.mean([level for level, _, _ in zero_samples]))
    shift = [(centre, read_shift(fine_points, centre, zero_samples)),
             (settled_one, read_shift(one_points, settled_one, settled_samples))]
    if not centre < settled_one:
        raise BenchError(f"the 0's failure ({centre:.3f} V) lies at or above the settled 1 ({settled_one:.3f} V)")
    return {"swing": table, "read_shift": shift, "reference_drop": float(np.mean(drops + more_drops))}


# d. latch offset

def offset_run(runner):
    _, log = runner.run("offset", (ROOT / "benches/sense_offset.sp").read_text())
    if echoed(log, "", ["flips"])["flips"] != 1:
        raise BenchError("the offset run's Q did not turn over exactly once")
    return echoed(log, "", ["offset_mv"])["offset_mv"] / 1000.0


# mismatch from the kit

def kit_sigmas(header):
    """Threshold sigma (V) of the write pfet and the read nfet, from the kit's mismatch coefficients."""
    text = ""
    for include in re.findall(r"(?im)^\.include\s+(\S*models_global\.spice)", header):
        text += Path(include).read_text(errors="replace")
    coefficient = {}
    for device in ("pfet_01v8", "nfet_01v8"):
        found = re.search(rf"sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*(\S+)", text)
        if not found:
            raise BenchError(f"no mismatch coefficient of {device} in the kit's models_global.spice")
        coefficient[device] = float(found[1])
    width, length = WRITE_SIZE
    write = coefficient["pfet_01v8"] / math.sqrt(width * length)
    width, length = READ_SIZE
    # models_fet.spice scales the nfet's whole threshold shift, mismatch included, by this factor
    factor = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    read = coefficient["nfet_01v8"] / math.sqrt(width * length) * factor
    return write, read


# parameters and their ranges

def settled_one_level(leak, vdd):
    """Where a 1 comes to rest: the highest level near VDD at which its leakage changes sign."""
    levels = [level for level, _ in leak["channel"]]
    net = [channel + rest for (_, channel), (_, rest) in zip(leak["channel"], leak["rest"])]
    crossings = [levels[k] + (levels[k + 1] - levels[k]) * net[k] / (net[k] - net[k + 1])
                 for k in range(len(net) - 1) if net[k] > 0 >= net[k + 1]]
    if not crossings:
        raise BenchError("the storage node's leakage has no resting level")
    return max(crossings)


def check_ranges(parameters, vdd, temp):
    thermal = BOLTZMANN_OVER_CHARGE * (temp + TEMP_ZERO)
    checks = [
        ("written_one", vdd - 0.2, vdd + 1.0),
        ("written_zero", 0.0, vdd - 0.3),
        ("written_one_slope", -1.0, 1.0),
        ("written_zero_slope", -0.5, 2.0),
        ("subthreshold_swing", 1.0 * thermal, 2.5 * thermal),
        ("reference_drop", 0.1, 0.3),
        ("latch_offset", -0.05, 0.05),
        ("write_vt_sigma", 0.002, 0.05),
        ("read_vt_sigma", 0.002, 0.05),
    ]
    for name, low, high in checks:
        if not low <= parameters[name] <= high:
            raise BenchError(f"{name} = {parameters[name]:.4g} lies outside {low:.4g} to {high:.4g}")
    for level, capacitance in parameters["capacitance"]:
        if not 0.2e-15 <= capacitance <= 20e-15:
            raise BenchError(f"C_SN = {capacitance * 1e15:.3f} fF at {level:.2f} V lies outside 0.2 to 20 fF")
    zero_leak = np.interp(parameters["written_zero"], *zip(*parameters["rest"]))
    if not 1e-15 <= zero_leak <= 1e-9:
        raise BenchError(f"leakage into a written 0 of {zero_leak * 1e12:.4g} pA lies outside 0.001 pA to 1 nA")
    for level, ratio in parameters["read_shift"]:
        if not 0.2 <= ratio <= 1.5:
            raise BenchError(f"a read device's threshold reads as {ratio:.3f} of a level shift at {level:.2f} V, "
                             "outside 0.2 to 1.5")
    swings = [swing for _, swing in parameters["swing"]]
    if not (max(swings) > 0.2 and min(swings) < 0.1 and min(swings) > -0.1):
        raise BenchError(f"the read map spans {min(swings):.3f} to {max(swings):.3f} V of swing")


def parameters_file(path, parameters, corner):
    scalars = {name: parameters[name] for name in (
        "vdd", "written_one", "written_zero", "written_one_slope", "written_zero_slope", "subthreshold_swing",
        "reference_drop", "latch_offset", "write_vt_sigma", "read_vt_sigma")}
    tables = {name: parameters[name] for name in ("channel", "rest", "capacitance", "swing", "read_shift")}
    retention_model.write_parameters(path, scalars, tables, f"benches/model.py block runs at {corner} "
                                     "(array and sense column extracted)")


# e. the transistors

def transistor_schedule(model_us):
    """Write and read edges (ns) of rows 0 to 5: each row read after its hold around the model's answer."""
    writes = [WRITE_START_NS + PERIOD_NS * row for row in range(len(BRACKET))]
    reads = []
    earliest = writes[-1] + 2 * PERIOD_NS
    for write, factor in zip(writes, BRACKET):
        edge = max(write + factor * model_us * 1000.0, earliest)
        edge = math.ceil(edge / PERIOD_NS) * PERIOD_NS + WRITE_START_NS
        reads.append(edge)
        earliest = edge + 2 * PERIOD_NS
    return writes, reads


def transistor_retention(runner, model_us, vdd):
    """Retention (us) of the earlier value on transistors, from reads bracketing model_us."""
    writes, reads = transistor_schedule(model_us)
    holds = [(read - write) / 1000.0 for write, read in zip(writes, reads)]
    folder = runner.folder / "transistors"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stimulus.inc").write_text(retention.stimulus(vdd, writes, reads))
    folder, _ = runner.run("transistors", (ROOT / "benches/retention.sp").read_text(),
                           f".include {ROOT / 'circuits/mem_core.sp'}\n")
    words = [retention.word(row) for row in range(len(writes))]
    try:
        table = margins(folder / "retention_rbl.txt", words, vdd)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    ones, zeros = [], []
    for read, stored in enumerate(words):
        ones.append(1000 * min(table[read][c] for c in range(16) if stored >> c & 1))
        zeros.append(1000 * min(table[read][c] for c in range(16) if not stored >> c & 1))
    try:
        found = {1: retention.crossing(holds, ones, LIMIT_MV), 0: retention.crossing(holds, zeros, LIMIT_MV)}
    except retention.RetentionError as error:
        raise BenchError(f"the transistors' first read is already past the limit: {error}") from None
    crossed = {data: value for data, value in found.items() if value is not None}
    if not crossed:
        raise BenchError(f"the transistors kept both values past the last read ({holds[-1]:.1f} us)")
    data = min(crossed, key=crossed.get)
    return crossed[data], data, holds, ones, zeros


def main(arguments):
    only_parameters = arguments == ["--parameters"]
    if arguments and not only_parameters:
        raise BenchError(f"unknown arguments: {' '.join(arguments)}")
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    temp = float(environment("SIGNOFF_TEMP"))
    process = environment("SIGNOFF_PROCESS")
    res = environment("SIGNOFF_RES")
    corner = f"process {process}, {vdd:g} V, {temp:g} C"
    array = array_text(Path(netlist).read_text())
    runner = Runner(folder, header, netlist)
    started = time.monotonic()

    bias = write_run(runner, array)
    leak = leak_run(runner, array, bias, vdd)
    settled = settled_one_level(leak, vdd)
    read = read_map(runner, bias, settled, array, vdd)
    offset = offset_run(runner)
    write_sigma, read_sigma = kit_sigmas(header)
    parameters = {"vdd": vdd, **bias, **leak, **read, "latch_offset": offset,
                  "write_vt_sigma": write_sigma, "read_vt_sigma": read_sigma}
    check_ranges(parameters, vdd, temp)
    params_path = folder / "model_params.txt"
    parameters_file(params_path, parameters, corner)

    model_folder = folder / "model"
    try:
        nominal = retention_model.run_model(params_path, model_folder, mismatch=False, limit_mv=LIMIT_MV,
                                             first_only=True)
    except retention_model.ModelError as error:
        raise BenchError(str(error)) from None
    weakest = retention_model.worst(nominal)
    if weakest.status == "lower_bound":
        raise BenchError(f"the model keeps both values past its horizon ({weakest.retention_us:.0f} us)")
    if weakest.status == "at_write":
        raise BenchError("the model's written level already fails the read limit")
    figures = {"retention_us": weakest.retention_us, "retention_data": weakest.data}

    def at(table, level):
        levels, values = zip(*parameters[table])
        return float(np.interp(level, levels, values))

    for data, level in (("zero", parameters["written_zero"]), ("one", parameters["written_one"]),
                        ("settled_one", settled)):
        figures[f"junction_leak_{data}_pa"] = at("rest", level) * 1e12
        figures[f"channel_leak_{data}_pa"] = at("channel", level) * 1e12
    figures.update({
        "c_sn_ff": at("capacitance", parameters["written_zero"]) * 1e15,
        "written_one_v": parameters["written_one"],
        "written_zero_v": parameters["written_zero"],
        "settled_one_v": settled,
        "written_zero_slope": parameters["written_zero_slope"],
        "subthreshold_swing_mv": parameters["subthreshold_swing"] * 1000,
        "reference_drop_mv": parameters["reference_drop"] * 1000,
        "latch_offset_mv": offset * 1000,
    })

    if not only_parameters:
        try:
            cells = retention_model.run_model(params_path, model_folder, mismatch=True, limit_mv=LIMIT_MV,
                                              first_only=True)
            interval = retention_model.longest_interval_us(process, res)
        except retention_model.ModelError as error:
            raise BenchError(str(error)) from None
        worst_cell = retention_model.worst(cells)
        figures["worst_cell_retention_us"] = worst_cell.retention_us
        figures["table_interval_us"] = interval
        figures["hold_ratio"] = worst_cell.retention_us / interval

        measured, data, holds, ones, zeros = transistor_retention(runner, weakest.retention_us, vdd)
        (folder / "transistor_reads.txt").write_text(
            "hold_us worst_one_mv worst_zero_mv\n"
            + "".join(f"{hold:.3f} {one:.1f} {zero:.1f}\n" for hold, one, zero in zip(holds, ones, zeros)))
        figures["transistor_retention_us"] = measured
        figures["transistor_retention_data"] = data
        figures["retention_error_pct"] = abs(weakest.retention_us - measured) / measured * 100

    figures["bench_minutes"] = (time.monotonic() - started) / 60
    (folder / "seconds.txt").write_text("".join(f"{name} {seconds:.1f}\n" for name, seconds in runner.seconds.items()))
    return figures


if __name__ == "__main__":
    try:
        results = main(sys.argv[1:])
    except (BenchError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
