import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))

import detector_study as study  # noqa: E402

LOG = """
Circuit: * detector study tt res nom 1.8 V 27 C
ILSB = 2.341270e-07
RAIL = 0
IFLIP = 3.457031e-06
"""


def test_figures_from_a_log():
    figures = study.parse_figures(LOG)
    assert figures["ILSB"] == pytest.approx(0.234127e-6)
    assert figures["IFLIP"] == pytest.approx(3.457031e-6)
    assert figures["RAIL"] == 0


def test_garbled_figure_fails():
    with pytest.raises(study.StudyError, match="garbled"):
        study.parse_figures("ILSB = 2.3e-07\nIFLIP = nan-ish\n")


def test_code_is_the_highest_code_below_the_flip():
    # 3.457 uA over 0.2341 uA is 14.77 LSB, so code 14 holds and 15 decays
    code, flip = study.flip_code(3.457e-6, 0.2341e-6)
    assert code == 14
    assert flip == pytest.approx(14.767, abs=0.01)


def test_code_does_not_swap_flip_and_lsb():
    assert study.flip_code(1.0e-6, 0.25e-6)[0] == 4
    assert study.flip_code(0.25e-6, 1.0e-6)[0] == 0


def test_codes_are_clipped_to_the_dac():
    assert study.flip_code(10e-6, 0.25e-6)[0] == 31
    assert study.flip_code(0.0, 0.25e-6)[0] == 0
    code, flip = study.flip_code(1e-6, 0.25e-6, rail=True)
    assert code == 31 and math.isinf(flip)


def test_missing_or_bad_lsb_fails():
    with pytest.raises(study.StudyError, match="LSB"):
        study.flip_code(3e-6, 0.0)
    with pytest.raises(study.StudyError, match="LSB"):
        study.flip_code(3e-6, float("nan"))
    with pytest.raises(study.StudyError, match="flip"):
        study.flip_code(float("nan"), 0.25e-6)


def test_open_loop_needs_the_output_mirror():
    with pytest.raises(study.StudyError, match="Xnout"):
        study.open_loop(".subckt det_loop EN KICK VG I0 HOLD VDD VSS\n.ends det_loop\n")


def test_open_loop_brings_out_the_mirror_gates():
    text = (".subckt det_loop EN KICK VG I0 HOLD VDD VSS\n"
            "Xnout0 I0 B RD VSS sky130_fd_pr__nfet_01v8 w=8 l=1\n.ends det_loop\n")
    opened = study.open_loop(text)
    assert "Xnout0 I0 BX RD" in opened
    assert ".subckt det_loop_open EN KICK VG I0 HOLD VDD VSS BX" in opened


def test_unknown_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(study.StudyError, match="PDK_ROOT"):
        study.kit_root()


def test_header_names_the_requested_corner(tmp_path):
    lines = study.model_header(tmp_path / "nokit", "ss", "high", mismatch=False)
    text = "\n".join(lines)
    assert "parameters_fet_ss.spice" in text
    assert "parameters_res_high.spice" in text
    assert "res_high__cap_high.spice" in text
    assert ".param MC_MM_SWITCH=0" in text
