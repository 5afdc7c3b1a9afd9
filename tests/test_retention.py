import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import retention  # noqa: E402

LOG = """Circuit: * retention at tt, 1.62 V, 105 C
sn_fail_one         =  1.504305e+00
sn_fail_zero        =  1.251197e+00
sn_one_written      =  1.947644e+00
sn_zero_written     =  9.346400e-01
sn_disturbed_early  =  9.500000e-01
retention_one_us = 
retention_zero_us = 116.376
retention_zero_disturbed_us = 87.5
"""


def test_parse_known_values():
    figures = retention.parse_log(LOG)
    assert figures["retention_zero_us"] == pytest.approx(116.376)
    assert figures["retention_zero_disturbed_us"] == pytest.approx(87.5)
    assert figures["retention_one_us"] is None
    assert figures["sn_fail_zero"] == pytest.approx(1.251197)
    assert figures["sn_zero_written"] == pytest.approx(0.93464)


def test_rows_keep_data_and_levels_apart():
    rows = retention.rows_for("tt", 1.62, retention.parse_log(LOG))
    by_data = {row["data"]: row for row in rows}
    assert by_data["0"]["retention_us"] == "116.4"
    assert by_data["0_disturbed"]["retention_us"] == "87.5"
    assert by_data["1"]["status"] == "lower_bound"
    assert by_data["1"]["retention_us"] == "2000"
    assert by_data["0"]["status"] == "measured"
    assert by_data["1"]["sn_written_v"] == "1.948"
    assert by_data["0"]["sn_written_v"] == "0.935"
    assert by_data["1"]["sn_fail_v"] == "1.504"


def test_missing_figure_fails():
    with pytest.raises(retention.RetentionError, match="retention_zero_disturbed_us"):
        retention.parse_log(LOG.replace("retention_zero_disturbed_us = 87.5\n", ""))


def test_garbled_log_fails():
    with pytest.raises(retention.RetentionError, match="not an ngspice log"):
        retention.parse_log("\x00\x17 binary junk")


def test_garbled_number_fails():
    with pytest.raises(ValueError):
        retention.parse_log(LOG.replace("116.376", "11x6"))


def test_negative_retention_fails():
    figures = retention.parse_log(LOG.replace("116.376", "-3"))
    with pytest.raises(retention.RetentionError, match="retention_zero_us"):
        retention.rows_for("tt", 1.62, figures)


def test_wrong_kit_root_fails(tmp_path):
    with pytest.raises(retention.RetentionError, match="no model library"):
        retention.build_deck("tt", 1.62, tmp_path / "nokit")


def test_fresh_zero_past_its_limit_fails():
    figures = retention.parse_log(LOG.replace("9.346400e-01", "1.300000e+00"))
    with pytest.raises(retention.RetentionError, match="fresh 0"):
        retention.rows_for("tt", 1.62, figures)


def test_fresh_one_past_its_limit_fails():
    figures = retention.parse_log(LOG.replace("1.947644e+00", "1.400000e+00"))
    with pytest.raises(retention.RetentionError, match="fresh 1"):
        retention.rows_for("tt", 1.62, figures)


def test_disturbed_zero_past_its_limit_at_once():
    text = LOG.replace("retention_zero_disturbed_us = 87.5", "retention_zero_disturbed_us = ")
    text = text.replace("9.500000e-01", "1.260000e+00")
    rows = retention.rows_for("tt", 1.62, retention.parse_log(text))
    disturbed = [row for row in rows if row["data"] == "0_disturbed"][0]
    assert disturbed["status"] == "fails_at_once"
    assert disturbed["retention_us"] == "0.02"


def test_disturbed_zero_below_its_limit_is_a_lower_bound():
    text = LOG.replace("retention_zero_disturbed_us = 87.5", "retention_zero_disturbed_us = ")
    rows = retention.rows_for("tt", 1.62, retention.parse_log(text))
    disturbed = [row for row in rows if row["data"] == "0_disturbed"][0]
    assert disturbed["status"] == "lower_bound"
    assert disturbed["retention_us"] == "300"
