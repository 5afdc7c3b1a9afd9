import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402


def log(name):
    return (CASES / name).read_text()


def test_figures_of_both_logs():
    assert logic.figure(log("logic_tb.log"), "failures", "logic_tb: end") == 2
    assert logic.figure(log("logic_reset_tb.log"), "reset_unknowns", "logic_reset_tb: end") == 17


def test_one_bench_figure_is_not_the_other():
    with pytest.raises(logic.BenchError, match="0 lines of reset_unknowns"):
        logic.figure(log("logic_tb.log"), "reset_unknowns", "logic_tb: end")


@pytest.mark.parametrize("name, message", [
    ("logic_tb_garbled.log", "garbled"),
    ("logic_tb_repeated.log", "2 lines of failures"),
    ("logic_tb_cut.log", "did not reach"),
])
def test_bad_log_fails(name, message):
    with pytest.raises(logic.BenchError, match=message):
        logic.figure(log(name), "failures", "logic_tb: end")


def stub_tools(tmp_path, bench_log, reset_log, compile_status=0, run_status=0):
    """iverilog and vvp stand-ins: the compile writes its output file, a run prints a case log."""
    tools = tmp_path / "tools"
    tools.mkdir()
    compiler = tools / "iverilog"
    compiler.write_text(f'#!/bin/sh\nwhile [ "$1" != "-o" ]; do shift; done\ntouch "$2"\nexit {compile_status}\n')
    simulator = tools / "vvp"
    simulator.write_text("#!/bin/sh\n"
                         f'case "$2" in *logic_reset_tb.vvp) cat "{reset_log}" ;; *) cat "{bench_log}" ;; esac\n'
                         f"exit {run_status}\n")
    for tool in (compiler, simulator):
        tool.chmod(0o755)
    return {**os.environ, "IVERILOG": str(compiler), "VVP": str(simulator), "SIGNOFF_DIR": str(tmp_path / "run")}


def script(environment):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], env=environment, capture_output=True,
                          text=True)


def test_script_prints_both_figures(tmp_path):
    done = script(stub_tools(tmp_path, CASES / "logic_tb.log", CASES / "logic_reset_tb.log"))
    assert done.returncode == 0, done.stderr
    assert done.stdout == "failures = 2\nreset_unknowns = 17\n"


@pytest.mark.parametrize("bench_log, reset_log, compile_status, run_status", [
    ("logic_tb_garbled.log", "logic_reset_tb.log", 0, 0),
    ("logic_tb.log", "logic_tb_cut.log", 0, 0),
    ("logic_tb.log", "missing.log", 0, 0),
    ("logic_tb.log", "logic_reset_tb.log", 1, 0),
    ("logic_tb.log", "logic_reset_tb.log", 0, 1),
])
def test_script_fails_without_figures(tmp_path, bench_log, reset_log, compile_status, run_status):
    done = script(stub_tools(tmp_path, CASES / bench_log, CASES / reset_log, compile_status, run_status))
    assert done.returncode != 0
    assert "=" not in done.stdout
    assert done.stderr.startswith("logic: ")


def test_script_needs_its_run_folder(tmp_path):
    environment = stub_tools(tmp_path, CASES / "logic_tb.log", CASES / "logic_reset_tb.log")
    del environment["SIGNOFF_DIR"]
    done = script(environment)
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr


MODEL_TOP = """`timescale 1ns / 1ps
module top;
  logic det_en = 1'b0, kick = 1'b0;
  logic [4:0] high = 5'd17, low = 5'd16;
  logic one_lsb, fifth_lsb, below;
  detector_model #(.FLIP_LSB(16.0)) one (.det_en(det_en), .kick(kick), .code(high), .hold(one_lsb));
  detector_model #(.FLIP_LSB(16.8)) fifth (.det_en(det_en), .kick(kick), .code(high), .hold(fifth_lsb));
  detector_model #(.FLIP_LSB(16.8)) held (.det_en(det_en), .kick(kick), .code(low), .hold(below));
  always @(negedge one_lsb) $display("one_lsb_falls %.3f", $realtime);
  always @(negedge fifth_lsb) $display("fifth_lsb_falls %.3f", $realtime);
  initial begin
    #10 det_en = 1'b1;
    #10 kick = 1'b1;
    #30 $display("kicked %b %b %b", one_lsb, fifth_lsb, below);
    kick = 1'b0;
    #950 $display("late %b %b %b %g", one_lsb, fifth_lsb, below, held.supply_current);
    det_en = 1'b0;
    #1 $display("off %b %b %b %g", one_lsb, fifth_lsb, below, held.supply_current);
  end
endmodule
"""


def test_model_decision_time(tmp_path):
    """Released at 50 ns, 1 LSB above the flip crosses 0.1 V on 0.5 pF in 50 ns, 0.2 LSB in 250 ns."""
    top = tmp_path / "top.sv"
    top.write_text(MODEL_TOP)
    compiled = tmp_path / "top.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(ROOT / "model" / "detector_flip.sv"),
                    str(ROOT / "model" / "detector_model.sv"), str(top)], check=True, capture_output=True, text=True)
    lines = dict(line.split(" ", 1) for line in
                 subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, check=True).stdout.splitlines())
    assert float(lines["one_lsb_falls"]) == pytest.approx(100.0, abs=0.002)
    assert float(lines["fifth_lsb_falls"]) == pytest.approx(300.0, abs=0.002)
    assert lines["kicked"] == "1 1 1"
    assert lines["late"] == "0 0 1 1.6e-05"
    assert lines["off"] == "0 0 0 0"
