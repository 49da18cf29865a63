"""Reference current and its line sensitivity"""

import sys
from pathlib import Path

import numpy as np

from hyatherm.benches.settle import BenchDataError, read_columns, report

SUPPLY_LOW = 1.6
SUPPLY_MID = 1.8
SUPPLY_HIGH = 2.0
ON_THRESHOLD = 1e-9
DEAD_LINE = 100.0


def current_at(supply, current, volts):
    """The current at one sweep point; the point must be in the sweep."""
    index = np.flatnonzero(np.abs(supply - volts) < 1e-6)
    if len(index) != 1:
        raise BenchDataError(f"the supply sweep has no single point at {volts} V")
    return float(current[index[0]])


def line_sensitivity(supply, current):
    """(I at 2.0 V - I at 1.6 V) / I at 1.8 V / 0.4 V, in %/V, as a magnitude; 100 when the reference is off."""
    supply, current = np.asarray(supply, dtype=float), np.asarray(current, dtype=float)
    low, middle, high = (current_at(supply, current, volts) for volts in (SUPPLY_LOW, SUPPLY_MID, SUPPLY_HIGH))
    if min(low, middle, high) < ON_THRESHOLD:
        return DEAD_LINE
    return float(100.0 * abs(high - low) / middle / (SUPPLY_HIGH - SUPPLY_LOW))


def figures(folder):
    folder = Path(folder)
    point = read_columns(folder / "iref_op.txt", 2)
    if len(point) != 1:
        raise BenchDataError(f"{folder / 'iref_op.txt'}: expected one operating point, got {len(point)} rows")
    sweep = read_columns(folder / "iref_line.txt", 2)
    if np.any(np.diff(sweep[:, 0]) <= 0):
        raise BenchDataError(f"{folder / 'iref_line.txt'}: the supply does not increase")
    return {"iout": float(point[0, 1]) * 1e9, "line": line_sensitivity(sweep[:, 0], sweep[:, 1])}


def main():
    return report("line", figures, [("iout", ".5g"), ("line", ".4g")])


if __name__ == "__main__":
    sys.exit(main())
