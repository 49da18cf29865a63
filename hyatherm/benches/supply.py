"""Supply sensitivity of the temperature reading"""

import sys
from pathlib import Path

import numpy as np

from hyatherm.benches.settle import BenchDataError, read_columns, report
from hyatherm.benches.tempsweep import FLAT_SLOPE, GRID_TOLERANCE

# The deck sweeps the supply inside the temperature and wrdata leaves the temperature out
TEMPERATURES = (14.5, 27.0, 39.5)
SUPPLIES = np.linspace(1.6, 2.0, 9)
SUPPLY_LOW = 1.6
SUPPLY_MID = 1.8
SUPPLY_HIGH = 2.0
FLAT_SENSITIVITY = 1e6


def read_blocks(folder):
    """V_diff on the supply grid, one row per temperature of TEMPERATURES."""
    path = Path(folder) / "supply.txt"
    data = read_columns(path, 4)

    # Check both supply columns and the block structure
    if np.any(np.abs(data[:, 2] - data[:, 0]) > GRID_TOLERANCE):
        raise BenchDataError(f"{path}: the supply columns disagree")
    if len(data) != len(TEMPERATURES) * len(SUPPLIES):
        raise BenchDataError(f"{path}: expected {len(TEMPERATURES)} blocks of {len(SUPPLIES)} rows, "
                             f"got {len(data)} rows")
    supply = data[:, 0].reshape(len(TEMPERATURES), len(SUPPLIES))
    if np.any(np.diff(supply, axis=1) <= 0):
        raise BenchDataError(f"{path}: the supply does not increase within every block")
    if np.any(np.abs(supply - SUPPLIES) > GRID_TOLERANCE):
        raise BenchDataError(f"{path}: a block is not the supply grid 1.6 V to 2.0 V in 50 mV steps")
    return (data[:, 1] - data[:, 3]).reshape(supply.shape)


def at_supply(vdiff, volts):
    return float(vdiff[int(np.argmin(np.abs(SUPPLIES - volts)))])


def figures(folder):
    cold, middle, hot = read_blocks(folder)
    temperature_span = TEMPERATURES[2] - TEMPERATURES[0]

    # Take the local slope at 1.8 V from the blocks either side of 27 C
    slope = (at_supply(hot, SUPPLY_MID) - at_supply(cold, SUPPLY_MID)) / temperature_span
    change = abs(at_supply(middle, SUPPLY_HIGH) - at_supply(middle, SUPPLY_LOW)) / (SUPPLY_HIGH - SUPPLY_LOW)
    sens = FLAT_SENSITIVITY if abs(slope) < FLAT_SLOPE else change / abs(slope)
    return {
        "sens": float(sens),
        "vdiff27": 1e3 * at_supply(middle, SUPPLY_MID),
        "slope27": 1e3 * slope,
    }


def main():
    return report("supply", figures, [("sens", ".5g"), ("vdiff27", ".6g"), ("slope27", ".6g")])


if __name__ == "__main__":
    sys.exit(main())
