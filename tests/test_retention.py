import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import retention  # noqa: E402

HOLDS = (2, 5, 10, 20)


def test_crossing_interpolates_in_log_time():
    # halfway in margin between 5 and 10 us lands at their geometric mean
    found = retention.crossing(HOLDS, [200, 150, 50, 0], 100)
    assert found == pytest.approx(math.sqrt(5 * 10), rel=1e-9)


def test_crossing_at_the_first_read_that_drops_below():
    # a later recovery above the limit does not move the crossing
    assert retention.crossing(HOLDS, [200, 120, 80, 150], 100) == pytest.approx(
        math.exp(math.log(5) + 0.5 * (math.log(10) - math.log(5))))


def test_crossing_never_reached_is_none():
    assert retention.crossing(HOLDS, [200, 190, 180, 170], 100) is None


def test_crossing_below_limit_at_first_read_fails():
    with pytest.raises(retention.RetentionError, match="already below"):
        retention.crossing(HOLDS, [90, 80, 70, 60], 100)


def test_rows_pick_each_value_on_its_own():
    rows = retention.rows_for("fs", 1.62, [300, 290, 280, 270], [200, 150, 50, 0], disturbed=0.5, holds=HOLDS)
    by_data = {row["data"]: row for row in rows}
    assert by_data["1"]["status"] == "lower_bound"
    assert by_data["1"]["retention_us"] == "20"
    assert by_data["0"]["status"] == "measured"
    zero = float(by_data["0"]["retention_us"])
    assert float(by_data["0_disturbed"]["retention_us"]) == pytest.approx(zero * 0.5, rel=1e-3)
    # swapping the data values swaps the results
    swapped = {row["data"]: row for row in retention.rows_for("fs", 1.62, [200, 150, 50, 0], [300, 290, 280, 270],
                                                              holds=HOLDS)}
    assert swapped["1"]["status"] == "measured" and swapped["0"]["status"] == "lower_bound"


def test_storage_level_interpolates_between_reads():
    level = retention.storage_level(HOLDS, [1.0, 1.1, 1.2, 1.4], math.sqrt(5 * 10))
    assert level == pytest.approx(1.15, abs=1e-9)
    assert retention.storage_level(HOLDS, [1.0, 1.1, 1.2, 1.4], 50) == pytest.approx(1.4)


def test_stimulus_times_only_rise():
    for line in retention.stimulus(1.62).splitlines():
        if "pwl(" not in line:
            continue
        body = line[line.index("pwl(") + 4:line.rindex(")")].split()
        times = [float(word.rstrip("n")) for word in body[0::2]]
        assert all(later > earlier for earlier, later in zip(times, times[1:])), line.split()[0]


def test_one_read_a_row_after_its_hold():
    writes, reads = retention.edges_ns()
    assert len(writes) == len(reads) == retention.ROWS
    assert reads[0] - writes[-1] == pytest.approx(retention.PERIOD_NS + 1000 * retention.HOLDS_US[0])
    assert reads[-1] - reads[-2] == pytest.approx(1000 * (retention.HOLDS_US[-1] - retention.HOLDS_US[-2]))


def test_checkerboard_words():
    assert [retention.word(row) for row in range(4)] == [0xAAAA, 0x5555, 0xAAAA, 0x5555]


def test_wrong_kit_root_fails(tmp_path):
    with pytest.raises(retention.RetentionError, match="no kit file"):
        retention.build_deck("tt", 1.62, tmp_path / "nokit")


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(retention.MeasureError):
        retention.worst_by_value(tmp_path / "retention_rbl.txt", 1.62)
    with pytest.raises(retention.MeasureError):
        retention.zero_levels(tmp_path / "retention_sn.txt")
