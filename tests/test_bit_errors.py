import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import bit_errors  # noqa: E402

VDD = 1.8
STEP = 0.05e-9


def levels(points, time):
    """Piecewise-linear waveform through (time, value) points."""
    return np.interp(time, *zip(*points))


def reads_file(path, flips=(), strobes=32, single_scale=False, names=False):
    """The host's 32 reads of the checkerboard. Q moves to the next word 0.3 ns after the strobe rises,
    before it falls, so only a reader that samples at the rising edge gets the right answer."""
    words = bit_errors.checkerboard()
    period = 20e-9
    time = np.round(np.arange(0, 32 * period + 5e-9, STEP) / STEP) * STEP
    read = [word ^ sum(1 << bit for number, bit in flips if number == index) for index, word in enumerate(words)]
    signals = []
    for bit in range(16):
        points = [(0, 0.0)]
        for index, word in enumerate(read):
            start = (index - 1) * period + 19.3e-9 if index else 4e-9
            level = VDD * (word >> bit & 1)
            points += [(start, points[-1][1]), (start + 0.1e-9, level)]
        signals.append(levels(points, time))
    strobe = [(0, 0.0)]
    for index in range(strobes):
        rise = index * period + 19e-9
        strobe += [(rise, 0.0), (rise + 0.1e-9, VDD), (rise + 0.5e-9, VDD), (rise + 0.6e-9, 0.0)]
    signals.append(levels(strobe, time))
    columns = [time, *signals] if single_scale else [value for signal in signals for value in (time, signal)]
    with open(path, "w") as file:
        if names:
            file.write(" ".join(["time", *(f"v(q{bit})" for bit in range(16)), "v(strobe)"]) + "\n")
        np.savetxt(file, np.column_stack(columns), fmt="%.9e")
    return path


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "bit_errors.py"), *map(str, args)],
                          capture_output=True, text=True)


def test_clean_reads(tmp_path):
    assert bit_errors.count_bit_errors(reads_file(tmp_path / "q.txt"), bit_errors.checkerboard(), VDD) == 0


def test_counts_each_wrong_bit(tmp_path):
    path = reads_file(tmp_path / "q.txt", flips=[(3, 5), (20, 0), (20, 15)])
    done = run(path, "--vdd", VDD)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "bit_errors = 3"


def test_single_scale_with_names(tmp_path):
    path = reads_file(tmp_path / "q.txt", flips=[(31, 7)], single_scale=True, names=True)
    assert bit_errors.count_bit_errors(path, bit_errors.checkerboard(), VDD) == 1


def test_supply_from_environment(tmp_path):
    path = reads_file(tmp_path / "q.txt", flips=[(0, 1)])
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "bit_errors.py"), str(path)],
                          capture_output=True, text=True, env={"SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin"})
    assert done.stdout.strip() == "bit_errors = 1", done.stderr


def test_words_from_file(tmp_path):
    path = reads_file(tmp_path / "q.txt")
    words = tmp_path / "words.txt"
    expected = bit_errors.checkerboard()
    expected[2] ^= 0x0003
    words.write_text("# expected reads\n" + "\n".join(f"{word:04x}" for word in expected) + "\n")
    done = run(path, "--vdd", VDD, "--words", words)
    assert done.stdout.strip() == "bit_errors = 2", done.stderr


def test_missing_strobe_fails(tmp_path):
    done = run(reads_file(tmp_path / "q.txt", strobes=31), "--vdd", VDD)
    assert done.returncode != 0 and not done.stdout
    assert "31 strobes, but 32 reads were expected" in done.stderr


def test_missing_file_fails(tmp_path):
    done = run(tmp_path / "absent.txt", "--vdd", VDD)
    assert done.returncode != 0 and not done.stdout
    assert "no such file" in done.stderr


@pytest.mark.parametrize("case, message", [
    ("wrdata_garbled.txt", "line 3 is not all numbers"),
    ("wrdata_short_row.txt", "line 2 has 33 columns, not 34"),
])
def test_garbled_file_fails(case, message):
    done = run(CASES / case, "--vdd", VDD)
    assert done.returncode != 0 and not done.stdout
    assert message in done.stderr


def test_wrong_signal_count_fails(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text("0 0 0 0\n1e-9 1 1e-9 1\n")
    done = run(path, "--vdd", VDD)
    assert done.returncode != 0
    assert "4 columns, but 17 signals need 34" in done.stderr


def test_no_supply_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "bit_errors.py"), str(reads_file(tmp_path / "q.txt"))],
                          capture_output=True, text=True, env={"PATH": "/usr/bin"})
    assert done.returncode != 0
    assert "no supply" in done.stderr
