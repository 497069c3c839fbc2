#!/usr/bin/env python3
# writes closed_loop.dat, the loop_gain10 table of tests/test_datasheet.py: python3 tests/cases/closed_loop_case.py
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from wrdata import write_table

FREQUENCY = np.logspace(3, 9, 61)

# two sweeps, the one at VDD/2 of typical with poles at 1 and 20 MHz, another below it ten times slower
SWEEPS = ((0.5, 1e5, 2e6), (1.65, 1e6, 2e7))


def closed_loop(first, second):
    return 10 / ((1 + 1j * FREQUENCY / first) * (1 + 1j * FREQUENCY / second))


def write_case(folder=HERE):
    blocks = [{"frequency": FREQUENCY, "vcm": np.full(len(FREQUENCY), level), "vout": closed_loop(first, second)}
              for level, first, second in SWEEPS]
    return write_table(Path(folder) / "closed_loop.dat", *blocks)


if __name__ == "__main__":
    write_case()
