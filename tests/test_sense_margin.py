import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import sense_margin  # noqa: E402

VDD = 1.8
VREF = 1.6
STEP = 0.05e-9
PERIOD = 20e-9
WORDS = [0xAAAA, 0x5555, 0xFFFF, 0x0000]


def plain_margins():
    """Margins in V by read and column, all different, the least 100 mV."""
    return [[0.100 + 0.004 * column + 0.002 * read for column in range(16)] for read in range(len(WORDS))]


def bitlines_file(path, margins, words=WORDS, edges=None):
    """RBL falls in a straight line from 2 ns into each read and reaches VREF -/+ margin as SAE rises
    through VDD/2 at 10.1 ns. It keeps falling until 15 ns, so the falling edge of SAE (12.1 ns) sees
    other values. VREF sags by 20 mV during SAE high, so a reader that took VREF elsewhere is off."""
    reads = len(words)
    time = np.round(np.arange(0, reads * PERIOD, STEP) / STEP) * STEP
    signals = []
    for column in range(16):
        points = [(0, VDD)]
        for read, word in enumerate(words):
            start, sense = read * PERIOD, read * PERIOD + 10.1e-9
            stored = word >> column & 1
            target = VREF - margins[read][column] if stored else VREF + margins[read][column]
            slope = (VDD - target) / (sense - start - 2e-9)
            points += [(start + 2e-9, VDD), (start + 15e-9, VDD - slope * 13e-9), (start + 16e-9, VDD)]
        signals.append(np.interp(time, *zip(*points)))
    reference, sae = [(0, VREF)], [(0, 0.0)]
    for read in range(edges if edges is not None else reads):
        start = read * PERIOD
        reference += [(start + 10e-9, VREF), (start + 10.2e-9, VREF), (start + 11e-9, VREF - 0.02),
                      (start + 13e-9, VREF - 0.02), (start + 14e-9, VREF)]
        sae += [(start + 10e-9, 0.0), (start + 10.2e-9, VDD), (start + 12e-9, VDD), (start + 12.2e-9, 0.0)]
    signals.append(np.interp(time, *zip(*reference)))
    signals.append(np.interp(time, *zip(*sae)))
    np.savetxt(path, np.column_stack([value for signal in signals for value in (time, signal)]), fmt="%.9e")
    return path


def words_file(path, words=WORDS):
    path.write_text("\n".join(f"{word:04x}" for word in words) + "\n")
    return path


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "sense_margin.py"), *map(str, args)],
                          capture_output=True, text=True)


def test_plain_margins(tmp_path):
    table = sense_margin.margins(bitlines_file(tmp_path / "b.txt", plain_margins()), WORDS, VDD)
    assert table == pytest.approx(np.array(plain_margins()), abs=2e-4)


@pytest.mark.parametrize("read, column", [(0, 3), (3, 12), (2, 15), (1, 0)])
def test_worst_column_and_read(tmp_path, read, column):
    margins = plain_margins()
    margins[read][column] = 0.062
    path = bitlines_file(tmp_path / "b.txt", margins)
    done = run(path, "--vdd", VDD, "--words", words_file(tmp_path / "w.txt"))
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("sense_margin_mv = ")
    assert float(done.stdout.split("=")[1]) == pytest.approx(62.0, abs=0.3)


@pytest.mark.parametrize("read", [0, 2])
def test_wrong_side_is_negative(tmp_path, read):
    margins = plain_margins()
    margins[read][9] = -0.030
    path = bitlines_file(tmp_path / "b.txt", margins)
    assert sense_margin.worst_margin_mv(path, WORDS, VDD) == pytest.approx(-30.0, abs=0.3)


def test_select_leaves_out_reads(tmp_path):
    margins = plain_margins()
    margins[0][4] = 0.040
    margins[3][11] = 0.070
    path = bitlines_file(tmp_path / "b.txt", margins)
    assert sense_margin.worst_margin_mv(path, WORDS, VDD) == pytest.approx(40.0, abs=0.3)
    assert sense_margin.worst_margin_mv(path, WORDS, VDD, "1:") == pytest.approx(70.0, abs=0.3)
    assert sense_margin.worst_margin_mv(path, WORDS, VDD, "-1") == pytest.approx(70.0, abs=0.3)


def test_checkerboard_default(tmp_path):
    words = [0xAAAA if word % 2 == 0 else 0x5555 for word in range(16)]
    words += [word ^ 0xFFFF for word in words]
    margins = [[0.120] * 16 for _ in words]
    margins[17][6] = 0.081
    path = bitlines_file(tmp_path / "b.txt", margins, words)
    done = run(path, "--vdd", VDD)
    assert float(done.stdout.split("=")[1]) == pytest.approx(81.0, abs=0.3), done.stderr


def test_edge_count_must_match(tmp_path):
    path = bitlines_file(tmp_path / "b.txt", plain_margins(), edges=3)
    done = run(path, "--vdd", VDD, "--words", words_file(tmp_path / "w.txt"))
    assert done.returncode != 0 and not done.stdout
    assert "3 SAE edges, but 4 stored words were given" in done.stderr


def test_missing_file_fails(tmp_path):
    done = run(tmp_path / "absent.txt", "--vdd", VDD, "--words", words_file(tmp_path / "w.txt"))
    assert done.returncode != 0 and not done.stdout
    assert "no such file" in done.stderr


def test_garbled_file_fails(tmp_path):
    path = bitlines_file(tmp_path / "b.txt", plain_margins())
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    done = run(path, "--vdd", VDD, "--words", words_file(tmp_path / "w.txt"))
    assert done.returncode != 0 and not done.stdout
    assert "line 6 is not all numbers" in done.stderr


def test_other_signal_count_fails(tmp_path):
    done = run(CASES / "wrdata_garbled.txt", "--vdd", VDD, "--words", words_file(tmp_path / "w.txt"))
    assert done.returncode != 0
    assert "34 columns, but 18 signals need 36" in done.stderr


def test_garbled_words_fail(tmp_path):
    path = bitlines_file(tmp_path / "b.txt", plain_margins())
    words = tmp_path / "w.txt"
    words.write_text("aaaa\n5555\nfffff\n0000\n")
    done = run(path, "--vdd", VDD, "--words", words)
    assert done.returncode != 0
    assert "line 3 is not a 16-bit hexadecimal word" in done.stderr


def test_bad_select_fails(tmp_path):
    path = bitlines_file(tmp_path / "b.txt", plain_margins())
    done = run(path, "--vdd", VDD, "--words", words_file(tmp_path / "w.txt"), "--select", "5:9")
    assert done.returncode != 0
    assert "picks none of 4 reads" in done.stderr
