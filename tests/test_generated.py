"""Committed netlists and the refresh table equal what their generators write now."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "tools" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_top():
    made = subprocess.run([sys.executable, "tools/make_top.py"], cwd=ROOT, capture_output=True, text=True, check=True)
    assert made.stdout == (ROOT / "circuits" / "rasp_keeper.sp").read_text()


def test_top_refuses_arguments():
    made = subprocess.run([sys.executable, "tools/make_top.py", "extra"], cwd=ROOT, capture_output=True, text=True)
    assert made.returncode != 0 and "usage" in made.stderr


def test_array():
    assert load("make_array").netlist() == (ROOT / "circuits" / "gc_array.sp").read_text()


@pytest.mark.parametrize("cell", ["det_bias", "det_follower", "idac5", "det_loop"])
def test_detector_cells(cell):
    build = getattr(load("make_detector"), cell)
    assert "\n".join(build()) + "\n" == (ROOT / "circuits" / f"{cell}.sp").read_text()


def test_refresh_table(tmp_path):
    out = tmp_path / "refresh_table.sv"
    subprocess.run([sys.executable, "tools/make_table.py", "--out", str(out)], cwd=ROOT, check=True, capture_output=True)
    committed = (ROOT / "rtl" / "refresh_table.sv").read_text()
    # the command line in the header names the output path
    assert out.read_text().replace(str(out), "rtl/refresh_table.sv") == committed


def test_margin_bench_holds_the_longest_interval():
    import re

    table = (ROOT / "rtl" / "refresh_table.sv").read_text()
    cycles = [int(value) for value in re.findall(r"5'd\d+: interval = 16'd(\d+);", table)]
    assert len(cycles) == 32
    deck = (ROOT / "benches" / "margin.sp").read_text()
    found = re.findall(r"(?m)^\.param hold_us = ([0-9.]+)\s*$", deck)
    assert len(found) == 1
    longest_us = max(cycles) / 50.0
    # the bench holds at least the longest interval, rounded up to the next microsecond
    assert longest_us <= float(found[0]) < longest_us + 1
