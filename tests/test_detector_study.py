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


CASES = pathlib.Path(__file__).resolve().parent / "cases"
STUDY = pathlib.Path(__file__).resolve().parent.parent / "tools" / "detector_study.csv"


def test_a_rising_die_is_found_in_any_row_order():
    rows = study.read_study(CASES / "detector_study_rising.csv")
    for ordered in (rows, list(reversed(rows))):
        rising = study.rising_dies(ordered)
        assert list(rising) == [("tt", "nom", 1.62, "3")]
        temps = [temp for temp, _, _ in rising[("tt", "nom", 1.62, "3")]]
        assert temps == [-40, -10, 27, 60, 105]


def test_a_rise_in_code_alone_is_found():
    rows = [{"die": ("ff", "low", 1.98, ""), "temp": 27.0, "code": 17, "flip": 17.9},
            {"die": ("ff", "low", 1.98, ""), "temp": 60.0, "code": 18, "flip": 17.9}]
    assert list(study.rising_dies(rows)) == [("ff", "low", 1.98, "")]
    rows[1]["code"] = 17
    assert study.rising_dies(rows) == {}


def test_two_rows_at_one_temperature_fail():
    rows = [{"die": ("tt", "nom", 1.8, ""), "temp": 27.0, "code": 16, "flip": 16.2}] * 2
    with pytest.raises(study.StudyError, match="two rows"):
        study.rising_dies(rows)


def test_garbled_or_incomplete_study_fails():
    with pytest.raises(study.StudyError, match="garbled"):
        study.read_study(CASES / "detector_study_garbled.csv")
    with pytest.raises(study.StudyError, match="missing column"):
        study.read_study(CASES / "detector_study_no_flip.csv")
    with pytest.raises(study.StudyError, match="no such file"):
        study.read_study(CASES / "detector_study_absent.csv")


def test_study_code_never_rises_as_the_die_warms():
    rows = study.read_study(STUDY)
    dies = {}
    for row in rows:
        dies.setdefault(row["die"], {})[row["temp"]] = row["code"]
    for die, codes in dies.items():
        ordered = [codes[temp] for temp in sorted(codes)]
        assert all(warm <= cold for cold, warm in zip(ordered, ordered[1:])), die
        assert ordered[-1] <= ordered[0], die


# The sf flip point rises by 0.2 LSB from 60 to 105 C (doc/notes/detector-sf-hot-rise.md); the
# miss is listed in signoff/pending until the reference side is changed.
@pytest.mark.xfail(strict=True, reason="sf flip point rises from 60 to 105 C")
def test_study_code_falls_as_the_die_warms():
    rows = study.read_study(STUDY)
    assert study.rising_dies(rows) == {}
    dies = {}
    for row in rows:
        dies.setdefault(row["die"], {})[row["temp"]] = row["flip"]
    for die, flips in dies.items():
        assert sorted(flips) == [-40, -10, 27, 60, 105], die
        assert flips[105] < flips[-40], die
    samples = {die[3] for die in dies if die[3]}
    assert len(samples) >= 10


def test_code_counts_the_dac_offset_with_its_sign():
    # the DAC gives -12.5 uA at code 0, so 9.8 uA of flip current is 16.1 LSB above it
    code, flip = study.flip_code(9.8e-6, 1.386e-6, i_offset=-12.5e-6)
    assert code == 16
    assert flip == pytest.approx(16.09, abs=0.01)
    assert study.flip_code(9.8e-6, 1.386e-6, i_offset=12.5e-6)[0] == 0
    with pytest.raises(study.StudyError, match="offset"):
        study.flip_code(9.8e-6, 1.386e-6, i_offset=float("nan"))


def test_mismatch_is_kept_in_the_named_group_only():
    text = ("Xsense0 B I0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.75\n"
            "Xref0 I0 I0 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.75\n"
            "Xrd0_0 RD VSS VSS sky130_fd_pr__res_high_po w=4 l=40\n"
            "Xhold H VSS VSS VDD VDD HOLD sky130_fd_sc_hd__inv_1\n")
    kept = study.keep_mismatch(text, r"(Xsense\d+)").splitlines()
    assert not kept[0].endswith("mult=1e12")
    assert kept[1].endswith("mult=1e12") and kept[2].endswith("mult=1e12")
    assert kept[3] == "Xhold H VSS VSS VDD VDD HOLD sky130_fd_sc_hd__inv_1"


def test_sensitivity_takes_its_first_seeds():
    assert list(study.sensitivity_seeds(3)) == [101, 102, 103]
    for count in (1, len(study.SENSITIVITY_SEEDS) + 1):
        with pytest.raises(study.StudyError, match="sensitivity samples"):
            study.sensitivity_seeds(count)


def test_unknown_group_fails():
    with pytest.raises(study.StudyError, match="unknown group"):
        study.group_patterns("nogroup")


def test_shifted_pfet_adds_the_shift_to_delvto(tmp_path):
    models = tmp_path / "libs.tech" / "combined" / "continuous"
    models.mkdir(parents=True)
    (models / "models_fet.spice").write_text(
        ".subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1\n"
        "+ delvto = {a+b}\n.ends sky130_fd_pr__pfet_01v8\n")
    text = study.shifted_pfet(tmp_path, "pshift", 20)
    assert text.startswith(".subckt pshift d g s b mult=1")
    assert "delvto = {a+b+(-0.02)}" in text
    (models / "models_fet.spice").write_text(".subckt other d g s b\n.ends other\n")
    with pytest.raises(study.StudyError, match="no subcircuit"):
        study.shifted_pfet(tmp_path, "pshift", 20)
