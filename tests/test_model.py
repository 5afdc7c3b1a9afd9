import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import retention_model  # noqa: E402
from retention_model import CellRetention, ModelError  # noqa: E402

icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


def scaled_capacitance(path, factor, target):
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0] == "capacitance":
            line = f"capacitance {words[1]} {float(words[2]) * factor:g}"
        lines.append(line)
    target.write_text("\n".join(lines) + "\n")
    return target


# the model against known answers

@icarus
def test_known_leakage_and_capacitance_give_known_retention(tmp_path):
    cells = retention_model.run_model(CASES / "model_params_known.txt", tmp_path, mismatch=False,
                                      horizon_us=400, first_only=True)
    weakest = retention_model.worst(cells)
    assert weakest.data == 0 and weakest.status == "measured"
    assert weakest.retention_us == pytest.approx(155.0, rel=0.01)


@icarus
def test_relative_folders_work(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "params.txt").write_text((CASES / "model_params_known.txt").read_text())
    cells = retention_model.run_model("params.txt", "runs/relative", mismatch=False, horizon_us=200, first_only=True)
    assert retention_model.worst(cells).retention_us == pytest.approx(155.0, rel=0.01)


@icarus
def test_twice_the_capacitance_holds_twice_as_long(tmp_path):
    doubled = scaled_capacitance(CASES / "model_params_known.txt", 2.0, tmp_path / "doubled.txt")
    weakest = retention_model.worst(retention_model.run_model(doubled, tmp_path, mismatch=False, horizon_us=400,
                                                              first_only=True))
    assert weakest.retention_us == pytest.approx(310.0, rel=0.01)


@icarus
@pytest.mark.parametrize("case, data, expected", [
    ("model_params_leaky_one.txt", 0, 155.0),
    ("model_params_low_one.txt", 1, 105.0),
])
def test_the_earlier_value_sets_the_cell(tmp_path, case, data, expected):
    weakest = retention_model.worst(retention_model.run_model(CASES / case, tmp_path, mismatch=False,
                                                              horizon_us=300, first_only=True))
    assert (weakest.data, weakest.status) == (data, "measured")
    assert weakest.retention_us == pytest.approx(expected, rel=0.01)


@icarus
def test_each_cell_follows_its_own_threshold_offsets(tmp_path):
    # the 1 falls by its channel, scaled by exp(-dVt_write / n UT), and both values fail where the
    # read device, dVt_read higher, sees the map's level
    cells = retention_model.run_model(CASES / "model_params_leaky_one.txt", tmp_path, mismatch=True, horizon_us=800)
    spread = {cell.write_vt_mv for cell in cells}
    assert len(spread) > 200 and max(spread) - min(spread) > 40
    for cell in cells:
        write_vt, read_vt = cell.write_vt_mv / 1000, cell.read_vt_mv / 1000
        if cell.data == 1:
            expected = (2.0 - 1.49 - read_vt) / 2e-3 * math.exp(write_vt / 0.042)
        else:
            expected = (1.31 + read_vt - 1.0) / 2e-3
        if expected < 790:
            assert cell.status == "measured"
            assert cell.retention_us == pytest.approx(expected, rel=0.01), cell


@icarus
def test_first_failure_run_finds_the_same_worst_cell(tmp_path):
    # rows are written 20 ns apart, so a later row's lower bound must not undercut the first failure
    whole = retention_model.worst(retention_model.run_model(CASES / "model_params_known.txt", tmp_path / "whole",
                                                            horizon_us=400))
    first = retention_model.worst(retention_model.run_model(CASES / "model_params_known.txt", tmp_path / "first",
                                                            horizon_us=400, first_only=True))
    assert first.status == "measured"
    assert (first.row, first.column, first.data) == (whole.row, whole.column, whole.data)
    assert first.retention_us == pytest.approx(whole.retention_us, rel=1e-6)


@icarus
@pytest.mark.parametrize("case, says", [
    ("model_params_missing.txt", "no latch_offset"),
    ("model_params_garbled.txt", "the model run failed"),
    ("model_params_falling.txt", "does not rise"),
    ("model_params_none.txt", "cannot open"),
])
def test_bad_parameter_files_stop_the_model(tmp_path, case, says):
    with pytest.raises(ModelError, match=says):
        retention_model.run_model(CASES / case, tmp_path, mismatch=False, horizon_us=10)


def test_parameter_file_refuses_tables_that_do_not_rise(tmp_path):
    with pytest.raises(ModelError, match="rising level"):
        retention_model.write_parameters(tmp_path / "p.txt", {"vdd": 1.8}, {"swing": [(1.0, 0.0), (0.9, 0.1)]}, "t")
    with pytest.raises(ModelError, match="nan"):
        retention_model.write_parameters(tmp_path / "p.txt", {"vdd": float("nan")}, {}, "t")


# reports and picking the worst

def report_lines(retention_of):
    lines = []
    for data in (0, 1):
        for index in range(256):
            retention, status = retention_of(index, data)
            lines.append(f"cell {index // 16} {index % 16} {data} {retention:g} {status} 0.0000 0.0000")
    return "\n".join(lines + ["done 512 cells"]) + "\n"


def test_report_is_read_whole(tmp_path):
    path = tmp_path / "report.txt"
    path.write_text(report_lines(lambda index, data: (100.0 + index, "measured")))
    cells = retention_model.read_report(path)
    assert len(cells) == 512 and cells[0] == CellRetention(0, 0, 0, 100.0, "measured")


@pytest.mark.parametrize("case, says", [
    ("model_report_short.txt", "expected 512"),
    ("model_report_garbled.txt", "not a cell line"),
    ("model_report_none.txt", "no such file"),
])
def test_short_garbled_or_missing_report_fails(case, says):
    with pytest.raises(ModelError, match=says):
        retention_model.read_report(CASES / case)


def test_report_without_its_done_line_fails(tmp_path):
    path = tmp_path / "report.txt"
    path.write_text(report_lines(lambda index, data: (100.0, "measured")).replace("done 512 cells\n", ""))
    with pytest.raises(ModelError, match="did not finish"):
        retention_model.read_report(path)


def test_worst_is_picked_in_either_order():
    zero = CellRetention(3, 4, 0, 120.0, "measured")
    one = CellRetention(3, 4, 1, 95.0, "measured")
    assert retention_model.earlier(zero, one) is one
    assert retention_model.earlier(one, zero) is one
    assert retention_model.worst([zero, one]) is one
    assert retention_model.worst([one, zero]) is one


def test_a_lower_bound_never_beats_a_measured_value():
    measured = CellRetention(0, 0, 0, 300.0, "measured")
    bound = CellRetention(0, 0, 1, 300.0, "lower_bound")
    assert retention_model.earlier(measured, bound) is measured
    assert retention_model.earlier(bound, measured) is measured
    assert retention_model.worst([CellRetention(0, 0, 1, 250.0, "lower_bound"), measured]).status == "lower_bound"


def test_distribution_takes_each_cell_at_its_earlier_value():
    cells = []
    for index in range(256):
        # the 1 sets cell 7 at 50 us, every other cell is set by its 0
        cells.append(CellRetention(index // 16, index % 16, 0, 100.0 + index, "measured"))
        cells.append(CellRetention(index // 16, index % 16, 1, 50.0 if index == 7 else 900.0, "measured"))
    summary = retention_model.distribution(cells)
    assert summary["worst_us"] == 50.0 and summary["set_by"] == 1 and summary["zero_cells"] == 255
    assert summary["median_us"] == pytest.approx(100.0 + 128.0, abs=1.0)
    assert 0 < summary["point_us"] < summary["median_us"]


def test_distribution_with_a_cell_lost_at_its_write():
    cells = [CellRetention(index // 16, index % 16, data, 0.0 if index == 3 and data == 0 else 200.0,
                           "at_write" if index == 3 and data == 0 else "measured")
             for index in range(256) for data in (0, 1)]
    summary = retention_model.distribution(cells)
    assert (summary["worst_us"], summary["point_us"], summary["status"]) == (0.0, 0.0, "at_write")


# the table's interval

def test_longest_interval_over_the_codes_of_a_process():
    # tt reads 15 hot and 19 cold; the sample row's 25 is not a die of the study
    interval = retention_model.longest_interval_us("tt", "typ", CASES / "model_refresh_table.sv",
                                                   CASES / "model_detector_study.csv")
    assert interval == pytest.approx((1000 + 100 * 19) * 20 / 1000)
    assert retention_model.longest_interval_us("ss", "high", CASES / "model_refresh_table.sv",
                                               CASES / "model_detector_study.csv") == pytest.approx(48.0)


@pytest.mark.parametrize("study, says", [
    ("model_detector_study_garbled.csv", "bad code"),
    ("model_detector_study.csv", "no rows for fs"),
])
def test_unknown_process_or_garbled_study_fails(study, says):
    with pytest.raises(ModelError, match=says):
        retention_model.longest_interval_us("fs" if "no rows" in says else "tt", "typ",
                                            CASES / "model_refresh_table.sv", CASES / study)


def test_table_with_missing_codes_fails(tmp_path):
    short = tmp_path / "table.sv"
    short.write_text((CASES / "model_refresh_table.sv").read_text().replace("5'd31: interval = 16'd4100;", ""))
    with pytest.raises(ModelError, match="31 codes"):
        retention_model.table_intervals(short)


# the bench's measures

EXTRACTED = """.subckt gc_array WWL5 WBL0 WBL1 RWL5 RBL0 VDD VSS
X0 RBL0 sn_r5_c0 RWL5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
X7 sn_r5_c1 WWL5 WBL1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75
X9 WBL0 WWL5 sn_r5_c0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.75
.ends
"""


def test_write_device_and_its_orientation():
    array = model.array_text(EXTRACTED)
    assert model.write_device(array, 5, 0) == ("x9", "sky130_fd_pr__pfet_01v8", False)
    assert model.write_device(array, 5, 1) == ("x7", "sky130_fd_pr__pfet_01v8_lvt", True)
    assert model.device_path("xarray", model.write_device(array, 5, 1)) == "m.xarray.x7.msky130_fd_pr__pfet_01v8_lvt"
    with pytest.raises(model.BenchError, match="0 pfets"):
        model.write_device(array, 4, 0)
    schematic = ".subckt gc_array WWL5\nXcell_r5_c0 WWL5 WBL0 RWL5 RBL0 SN_R5_C0 VDD VSS gc_bitcell\n.ends\n"
    assert model.write_device(model.array_text(schematic), 5, 0) == ("xcell_r5_c0.xwrite", "sky130_fd_pr__pfet_01v8",
                                                                     False)


def test_probe_array_brings_the_node_out_last():
    probe = model.probe_array(model.array_text(EXTRACTED), 5, 0)
    assert probe.splitlines()[0] == ".subckt gc_array_probe WWL5 WBL0 WBL1 RWL5 RBL0 VDD VSS sn_r5_c0"
    assert probe.rstrip().endswith(".ends")
    with pytest.raises(model.BenchError, match="no node sn_r6_c0"):
        model.probe_array(model.array_text(EXTRACTED), 6, 0)


def test_zero_crossing_interpolates_and_needs_a_rise():
    points = [(1.0, 0.0), (1.2, 0.05), (1.4, 0.15)]
    assert model.zero_crossing(points, 0.10) == pytest.approx(1.3)
    assert model.zero_crossing(points, 0.02) == pytest.approx(1.08)
    assert model.zero_crossing(points, 0.20) is None


def test_settled_one_is_where_the_leakage_turns():
    leak = {"channel": [(1.7, 0.0), (1.8, -1e-12), (1.9, -4e-12)],
            "rest": [(1.7, 2e-12), (1.8, 2e-12), (1.9, 2e-12)]}
    assert model.settled_one_level(leak, 1.8) == pytest.approx(1.8 + 0.1 / 3)
    with pytest.raises(model.BenchError, match="no resting level"):
        model.settled_one_level({"channel": leak["channel"], "rest": [(1.7, 0), (1.8, 0), (1.9, 0)]}, 1.8)


def test_echoed_figures_must_appear_once():
    log = "level wwl5 = 1.79\nlevel rwl5 = 1.8\nlevel rwl5 = 1.8\nlevel wbl0 = nan-ish\n"
    assert model.echoed(log, "level ", ["wwl5"]) == {"wwl5": 1.79}
    with pytest.raises(model.BenchError, match="2 values"):
        model.echoed(log, "level ", ["rwl5"])
    with pytest.raises(model.BenchError, match="0 values"):
        model.echoed(log, "level ", ["rbl0"])
    with pytest.raises(model.BenchError, match="not a number"):
        model.echoed(log, "level ", ["wbl0"])


def test_kit_sigmas_from_the_mismatch_coefficients(tmp_path):
    models = tmp_path / "models_global.spice"
    models.write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n"
                      "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT\n")
    write, read = model.kit_sigmas(f".include {models}\n")
    assert write == pytest.approx(5.856e-3 / math.sqrt(0.42 * 0.75))
    assert read == pytest.approx(16.07e-3, rel=1e-3)
    with pytest.raises(model.BenchError, match="no mismatch coefficient"):
        model.kit_sigmas(".include /nonexistent/elsewhere.spice\n")


def good_parameters():
    return {
        "written_one": 2.15, "written_zero": 1.14, "written_one_slope": 0.14, "written_zero_slope": 0.84,
        "subthreshold_swing": 0.042, "reference_drop": 0.18, "latch_offset": -0.001, "write_vt_sigma": 0.0104,
        "read_vt_sigma": 0.016, "capacitance": [(0.0, 1.3e-15), (2.6, 2.3e-15)],
        "rest": [(0.0, 3e-12), (1.8, 1e-12), (2.6, -4e-5)], "swing": [(1.0, -0.01), (1.6, 0.12), (2.0, 0.75)],
        "read_shift": [(1.5, 0.8), (1.9, 0.9)],
    }


@pytest.mark.parametrize("name, value, says", [
    ("written_zero", 1.6, "written_zero"),
    ("subthreshold_swing", 0.2, "subthreshold_swing"),
    ("latch_offset", 0.08, "latch_offset"),
    ("capacitance", [(0.0, 1.3e-18), (2.6, 2.3e-15)], "C_SN"),
    ("rest", [(0.0, -3e-12), (1.8, -1e-12), (2.6, -4e-5)], "written 0"),
    ("swing", [(1.0, 0.0), (2.0, 0.05)], "read map"),
    ("read_shift", [(1.5, 0.8), (1.9, 2.0)], "level shift"),
])
def test_parameters_out_of_range_fail(name, value, says):
    model.check_ranges(good_parameters(), 1.8, 105)
    bad = {**good_parameters(), name: value}
    with pytest.raises(model.BenchError, match=says):
        model.check_ranges(bad, 1.8, 105)


def test_transistor_reads_bracket_the_model():
    writes, reads = model.transistor_schedule(200.0)
    holds = [(read - write) / 1000 for write, read in zip(writes, reads)]
    assert len(holds) == len(model.BRACKET)
    for hold, factor in zip(holds, model.BRACKET):
        assert hold == pytest.approx(factor * 200.0, abs=0.05)
    # a short answer still gives reads in order, each after every write
    writes, reads = model.transistor_schedule(0.01)
    assert reads[0] > writes[-1] and all(b > a for a, b in zip(reads, reads[1:]))


def test_corner_is_read_from_the_parameter_title(tmp_path):
    path = tmp_path / "model_params.txt"
    retention_model.write_parameters(path, {"vdd": 1.62}, {"swing": [(1.0, 0.0), (1.5, 0.1)]},
                                     "benches/model.py block runs at process fs, 1.62 V, 105 C (extracted)")
    assert retention_model.corner_of(path) == ("fs", 1.62, 105.0)
    path.write_text("# parameters from somewhere\nvdd 1.62\n")
    with pytest.raises(ModelError, match="no corner"):
        retention_model.corner_of(path)


def test_runs_must_hold_the_expected_parameter_files(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "model_params.txt").write_text("# process tt, 1.8 V, 105 C\n")
    with pytest.raises(ModelError, match="1 model_params.txt .* expected 10"):
        retention_model.main([str(tmp_path), "--expect", "10", "--output", str(tmp_path / "out.csv")])
    with pytest.raises(ModelError, match="no model_params.txt"):
        retention_model.main([str(tmp_path / "tt" / "none")])


@icarus
def test_port_writes_reads_and_refreshes(tmp_path):
    # row 3 is refreshed every 100 us and keeps its word; row 9 is held 300 us and loses its 0s
    program = tmp_path / "port.vvp"
    sources = [str(ROOT / source) for source in retention_model.MODEL_SOURCES[:-1]]
    subprocess.run(["iverilog", "-g2012", "-o", str(program), *sources, str(CASES / "model_port_tb.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(program), f"+model_parameters={CASES / 'model_params_known.txt'}"],
                          capture_output=True, text=True, check=True)
    words = dict(line.split() for line in done.stdout.splitlines() if line.startswith(("fresh", "refreshed", "held")))
    assert words == {"fresh": "1234", "refreshed": "1234", "held": "ffff"}


def test_read_shift_is_the_ratio_of_the_two_slopes():
    # the map rises 2 V per V; a device READ_STEP harder or easier moves the swing by 1.6 V per V
    points = [(1.4 + 0.02 * index, 0.1 + 2 * 0.02 * index) for index in range(8)]
    step = model.READ_STEP
    samples = [(level, swing - 1.6 * step, swing + 1.6 * step) for level, swing in points[2:6]]
    assert model.read_shift(points, 1.5, samples) == pytest.approx(0.8)
    # an offset common to both shifts drops out
    biased = [(level, harder - 0.005, easier - 0.005) for level, harder, easier in samples]
    assert model.read_shift(points, 1.5, biased) == pytest.approx(0.8)


def test_slope_of_the_map_from_a_parabola():
    points = [(1.0 + 0.025 * index, (0.025 * index) ** 2) for index in range(9)]
    assert model.fitted_slope(points, 1.1) == pytest.approx(0.2)
    with pytest.raises(model.BenchError, match="too few"):
        model.fitted_slope(points[:3], 1.0)
    flat = [(level, 0.0) for level, _ in points]
    with pytest.raises(model.BenchError, match="too flat"):
        model.read_shift(flat, 1.1, [(1.1, 0.0, 0.001)])


def test_read_device_found_by_its_gate():
    array = model.array_text(EXTRACTED)
    assert model.read_device(array, 5, 0) == ("x0", "sky130_fd_pr__nfet_01v8")
    with pytest.raises(model.BenchError, match="0 nfets"):
        model.read_device(array, 5, 1)
