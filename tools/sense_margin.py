#!/usr/bin/env python3
"""Sense margin of the column latches, printed as `sense_margin_mv = X`.

    python3 tools/sense_margin.py WRDATA [--words checkerboard|FILE] [--select FIRST:LAST] [--vdd V]

WRDATA holds v(RBL0) ... v(RBL15), v(VREF) and v(SAE) in that order (see
bit_errors.read_wrdata for the format). Every rising edge of SAE through VDD/2 is a read, and
--words gives the stored word of each of them in order. At each chosen edge a column's margin
is VREF - RBL for a stored 1, whose bitline falls, and RBL - VREF for a stored 0, so a column on
the wrong side of VREF has a negative margin. The figure is the least margin over the chosen
reads and all columns.
"""

import argparse
import sys

import numpy as np

from bit_errors import MeasureError, read_words, read_wrdata, rising_edges, supply

RBL_NAMES = [f"rbl{bit}" for bit in range(16)]


def margins(path, words, vdd):
    """Array [read, column] of signed margins in V."""
    time, values = read_wrdata(path, [*RBL_NAMES, "vref", "sae"])
    edges = rising_edges(time, values[-1], vdd / 2)
    if len(edges) != len(words):
        raise MeasureError(f"{path}: {len(edges)} SAE edges, but {len(words)} stored words were given")
    reference = np.interp(edges, time, values[16])
    result = np.empty((len(edges), 16))
    for column in range(16):
        bitline = np.interp(edges, time, values[column])
        stored = np.array([word >> column & 1 for word in words], dtype=bool)
        result[:, column] = np.where(stored, reference - bitline, bitline - reference)
    return result


def chosen(count, select):
    """Read indices from a Python slice such as '16:32' or '-16:'."""
    try:
        parts = [int(part) if part.strip() else None for part in select.split(":")]
        if len(parts) > 3:
            raise ValueError
        picked = range(count)[slice(*parts)] if len(parts) > 1 else [range(count)[parts[0]]]
    except (ValueError, IndexError, TypeError):
        raise MeasureError(f"--select {select!r} is not a slice of {count} reads") from None
    if not picked:
        raise MeasureError(f"--select {select!r} picks none of {count} reads")
    return list(picked)


def worst_margin_mv(path, words, vdd, select=":"):
    table = margins(path, words, vdd)
    return 1000 * float(table[chosen(len(table), select)].min())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("wrdata")
    parser.add_argument("--words", default="checkerboard", help="checkerboard, or a file of hexadecimal words")
    parser.add_argument("--select", default=":", help="reads that count, as a Python slice (default: all)")
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        margin = worst_margin_mv(args.wrdata, read_words(args.words), supply(args.vdd), args.select)
    except MeasureError as error:
        print(f"sense_margin: {error}", file=sys.stderr)
        return 1
    print(f"sense_margin_mv = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
