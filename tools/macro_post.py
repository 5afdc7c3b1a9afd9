#!/usr/bin/env python3
"""Figures of the whole-macro testbench, from the files its deck wrote in $SIGNOFF_DIR.

Prints bit_errors (from Q at the host's strobes), sense_margin_mv (at every SAE edge, each of which
follows a hold of the calibrated interval) and interval_us (from the host's interval_cycles line).
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from bit_errors import MeasureError, checkerboard, count_bit_errors, supply  # noqa: E402
from sense_margin import worst_margin_mv  # noqa: E402

PERIOD_US = 0.02


def sae_words():
    """Stored word at each SAE edge: refresh sweep then read sweep, for the pattern and its inverse."""
    first, inverse = checkerboard()[:16], checkerboard()[16:]
    return first + first + inverse + inverse


def interval_cycles(log):
    found = re.findall(r"(?m)^interval_cycles = (\d+)\s*$", log.read_text(errors="replace")) if log.is_file() else []
    if len(found) != 1:
        raise MeasureError(f"{log}: expected one line 'interval_cycles = N', found {len(found)}")
    return int(found[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = supply(None)
        errors = count_bit_errors(folder / "macro_q.txt", checkerboard(), vdd)
        margin = worst_margin_mv(folder / "macro_rbl.txt", sae_words(), vdd, ":")
        cycles = interval_cycles(folder / "run.log")
    except MeasureError as error:
        print(f"macro_post: {error}", file=sys.stderr)
        return 1
    print(f"bit_errors = {errors}")
    print(f"sense_margin_mv = {margin:.2f}")
    print(f"interval_us = {cycles * PERIOD_US:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
