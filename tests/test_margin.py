import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import margin  # noqa: E402

EXTRACTED = """.subckt gc_array WWL5 WBL0 WBL1 RWL5 RBL0 VDD VSS
X0 RBL0 sn_r5_c0 RWL5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
X7 sn_r5_c1 WWL5 WBL1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.75
X9 WBL0 WWL5 sn_r5_c0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.75
X12 WBL0 WWL4 sn_r4_c0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.75
.ends
"""


def test_schematic_names_are_hierarchical():
    assert margin.write_device(None, 5, 0) == "m.xmem.xarray.xcell_r5_c0.xwrite.msky130_fd_pr__pfet_01v8"
    schematic = ".subckt gc_array WWL5\nXcell_r5_c0 WWL5 WBL0 RWL5 RBL0 SN_R5_C0 VDD VSS gc_bitcell\n.ends\n"
    assert margin.write_device(margin.array_text(schematic), 5, 0).startswith("m.xmem.xarray.xcell_r5_c0.")


def test_extracted_device_found_by_its_nodes():
    array = margin.array_text(EXTRACTED)
    # drain or source may be the storage node, and the read nfet on it is not taken
    assert margin.write_device(array, 5, 0) == "m.xmem.xarray.x9.msky130_fd_pr__pfet_01v8"
    assert margin.write_device(array, 5, 1) == "m.xmem.xarray.x7.msky130_fd_pr__pfet_01v8"
    assert margin.write_device(array, 4, 0) == "m.xmem.xarray.x12.msky130_fd_pr__pfet_01v8"


def test_missing_or_doubled_device_fails():
    array = margin.array_text(EXTRACTED)
    with pytest.raises(margin.BenchError, match="0 pfets"):
        margin.write_device(array, 6, 0)
    doubled = margin.array_text(EXTRACTED.replace("X12 WBL0 WWL4 sn_r4_c0", "X12 WBL0 WWL5 sn_r5_c0"))
    with pytest.raises(margin.BenchError, match="2 pfets"):
        margin.write_device(doubled, 5, 0)


def test_no_array_in_netlist():
    assert margin.array_text(".subckt sense_column A B\n.ends\n") is None


def test_bad_deck_argument_fails_before_any_run(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert margin.main(["benches/margin.py"]) == 1
    assert "not an ngspice deck" in capsys.readouterr().err
    assert margin.main(["benches/margin.sp", "benches/hold_disturbed.sp"]) == 1
    assert "one deck at most" in capsys.readouterr().err


def test_missing_deck_or_environment_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert margin.main(["benches/nonexistent.sp"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp")
    monkeypatch.setenv("SIGNOFF_HEADER", "/nonexistent/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/nonexistent/netlist.spice")
    assert margin.main(["benches/nonexistent.sp"]) == 1
    assert "nonexistent" in capsys.readouterr().err


def test_both_decks_carry_the_device_marks():
    for deck in ("margin.sp", "hold_disturbed.sp"):
        text = (ROOT / "benches" / deck).read_text()
        assert "@LEAKY_DEVICE[delvto]" in text and "@WEAK_DEVICE[delvto]" in text, deck
