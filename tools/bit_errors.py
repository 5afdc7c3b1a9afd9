#!/usr/bin/env python3
"""Counts the bit errors of the whole-macro testbench's reads and prints `bit_errors = N`.

    python3 tools/bit_errors.py WRDATA [--words checkerboard|FILE] [--vdd V]

WRDATA holds v(Q0) ... v(Q15) v(STROBE) in that order, as read_wrdata describes. Each rising
edge of STROBE through VDD/2 is one read, and Q is taken at that instant against the next
expected word. The expected words are the host's checkerboard and its inverse (32 reads) or a
file with one hexadecimal word a line.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

Q_NAMES = [f"q{bit}" for bit in range(16)]


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """(time, [values]) of the signals `names`, from an ngspice `wrdata` file.

    The file is plain text with one line per time point and whitespace between numbers. By
    default ngspice writes a (time, value) pair of columns for every vector, so N signals give
    2N columns. With `set wr_singlescale` there is one time column and then N values (N + 1
    columns), and with `set wr_vecnames` the first line holds the names, which must then be
    the given ones in the given order (v(Q0) matches q0). Time must never decrease. Anything
    else, an empty file or a file that is not there raises MeasureError.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with open(path, errors="replace") as file:
        first = file.readline().split()
        second = file.readline().split()
    header = first if first and not _numeric(first) else None
    data_line = second if header else first
    if not data_line:
        raise MeasureError(f"{path}: no data")

    count = len(names)
    width = len(data_line)
    if width == 2 * count:
        paired = True
    elif width == count + 1:
        paired = False
    else:
        raise MeasureError(f"{path}: {width} columns, but {count} signals need {2 * count} (or {count + 1})")
    try:
        data = np.loadtxt(path, skiprows=1 if header else 0, ndmin=2)
    except ValueError:
        _find_garbled(path, width, header is not None)
        raise MeasureError(f"{path}: not readable as columns of numbers") from None
    if data.shape[1] != width:
        raise MeasureError(f"{path}: {data.shape[1]} columns, not {width}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")

    if header is not None:
        found = [_plain(word) for word in (header[1::2] if paired else header[1:])]
        if found != [_plain(name) for name in names]:
            raise MeasureError(f"{path}: signals are {', '.join(found)}, not {', '.join(names)}")
    time = data[:, 0]
    if paired and not all(np.array_equal(time, data[:, 2 * index]) for index in range(count)):
        raise MeasureError(f"{path}: the time columns differ")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    values = [data[:, 2 * index + 1] if paired else data[:, index + 1] for index in range(count)]
    return time, values


def _find_garbled(path, width, header):
    """Raises MeasureError naming the first line that np.loadtxt could not read."""
    with open(path, errors="replace") as file:
        for number, line in enumerate(file, start=1):
            words = line.split()
            if (header and number == 1) or not words:
                continue
            if len(words) != width:
                raise MeasureError(f"{path}: line {number} has {len(words)} columns, not {width}")
            if not _numeric(words):
                raise MeasureError(f"{path}: line {number} is not all numbers: {' '.join(words)[:80]}")


def _numeric(words):
    try:
        [float(word) for word in words]
    except ValueError:
        return False
    return True


def _plain(name):
    match = re.fullmatch(r"(?i)v\((.*)\)", name)
    return (match[1] if match else name).lower()


def rising_edges(time, values, threshold):
    """Times at which values rise through threshold, interpolated between samples."""
    below = values < threshold
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    start, end = values[index], values[index + 1]
    return time[index] + (threshold - start) / (end - start) * (time[index + 1] - time[index])


def checkerboard():
    """The host's 32 reads: word w is AAAA or 5555 by w, then the inverse."""
    first = [0xAAAA if word % 2 == 0 else 0x5555 for word in range(16)]
    return first + [word ^ 0xFFFF for word in first]


def read_words(source):
    if source == "checkerboard":
        return checkerboard()
    path = Path(source)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    words = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#")[0].strip()
        if not text:
            continue
        if not re.fullmatch(r"(?i)(0x)?[0-9a-f]{1,4}", text):
            raise MeasureError(f"{path}: line {number} is not a 16-bit hexadecimal word: {text!r}")
        words.append(int(text, 16))
    if not words:
        raise MeasureError(f"{path}: no words")
    return words


def supply(vdd):
    if vdd is None:
        vdd = os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        raise MeasureError("no supply: give --vdd or set SIGNOFF_VDD")
    vdd = float(vdd)
    if not 0.5 < vdd < 5:
        raise MeasureError(f"supply {vdd} V is out of range")
    return vdd


def count_bit_errors(path, words, vdd):
    time, values = read_wrdata(path, [*Q_NAMES, "strobe"])
    threshold = vdd / 2
    strobes = rising_edges(time, values[-1], threshold)
    if len(strobes) != len(words):
        raise MeasureError(f"{path}: {len(strobes)} strobes, but {len(words)} reads were expected")
    errors = 0
    for instant, word in zip(strobes, words):
        for bit in range(16):
            high = np.interp(instant, time, values[bit]) > threshold
            errors += high != bool(word >> bit & 1)
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("wrdata")
    parser.add_argument("--words", default="checkerboard", help="checkerboard, or a file of hexadecimal words")
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        errors = count_bit_errors(args.wrdata, read_words(args.words), supply(args.vdd))
    except MeasureError as error:
        print(f"bit_errors: {error}", file=sys.stderr)
        return 1
    print(f"bit_errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
