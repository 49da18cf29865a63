"""MIM array capacitance"""

import math
import sys
from pathlib import Path

from hyatherm.benches.settle import BenchDataError, read_columns, report

# wrdata writes the scale (frequency), then the frequency again as a real vector, then Re and Im of i(vtop)
COLUMNS = 4
FILE = "mim_ac.txt"


def capacitance(hertz, current_im):
    """C in fF from the imaginary part of the source's current at 1 V AC; the source takes -j 2 pi f C."""
    if not hertz > 0:
        raise BenchDataError(f"the frequency must be positive, not {hertz}")
    return -current_im / (2 * math.pi * hertz) * 1e15


def figures(folder):
    path = Path(folder) / FILE
    rows = read_columns(path, COLUMNS)
    if len(rows) != 1:
        raise BenchDataError(f"{path}: expected one frequency, got {len(rows)} rows")
    _, hertz, _, current_im = rows[0]
    return {"cap": capacitance(float(hertz), float(current_im))}


def main():
    return report("mim", figures, [("cap", ".6g")])


if __name__ == "__main__":
    sys.exit(main())
