"""Delta-VBE thermometer figures"""

import json
import math
import sys
from pathlib import Path

import numpy as np

from hyatherm.benches.settle import BenchDataError, read_columns, report

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15
RATIO = 8
TEMPERATURES = np.linspace(-40.0, 85.0, 11)
GRID_TOLERANCE = 1e-6
REFERENCE_TEMP = 27.0

# Committed ideality of one unit, read from the project's root where signoff starts the post
IDEALITY = Path("blocks/primitives/dvbe_ideality.json")
GENERATOR = "python3 -m hyatherm.benches.ideality"

# An ideality outside this span is no fit of a junction, so the file is refused rather than used
IDEALITY_SPAN = (0.9, 1.2)


def read_sweep(folder):
    """Temperature in C and the two emitter voltages, checked against the grid."""
    path = Path(folder) / "dvbe.txt"
    data = read_columns(path, 4)
    temp = data[:, 0]

    # Check the scale written before every vector
    if np.any(np.abs(data[:, 2] - temp) > GRID_TOLERANCE):
        raise BenchDataError(f"{path}: the temperature columns disagree")
    if np.any(np.diff(temp) <= 0):
        raise BenchDataError(f"{path}: the temperature does not increase")
    if len(temp) != len(TEMPERATURES) or np.any(np.abs(temp - TEMPERATURES) > GRID_TOLERANCE):
        raise BenchDataError(f"{path}: the temperature grid is not -40 C to 85 C in 12.5 C steps")
    return temp, data[:, 1], data[:, 3]


def read_ideality(path=IDEALITY):
    """The ideality n written by the single-unit sweep."""
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path}: missing")
    try:
        content = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise BenchDataError(f"{path}: not JSON ({error})") from None
    if not isinstance(content, dict) or content.get("generator") != GENERATOR:
        raise BenchDataError(f"{path}: not written by {GENERATOR}")
    value = content.get("ideality")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchDataError(f"{path}: the ideality is not a number")
    if not IDEALITY_SPAN[0] < value < IDEALITY_SPAN[1]:
        raise BenchDataError(f"{path}: an ideality of {value:g} is out of {IDEALITY_SPAN[0]} to {IDEALITY_SPAN[1]}")
    return float(value)


def reading(dvbe, ideality, ratio=RATIO):
    """Temperature in C read from delta-VBE in V: T = q dVBE / (n k ln ratio)."""
    kelvin = CHARGE * np.asarray(dvbe, dtype=float) / (ideality * BOLTZMANN * math.log(ratio))
    return kelvin - ZERO_CELSIUS


def hand_dvbe(temp, ideality=1.0, ratio=RATIO):
    """n (kT/q) ln ratio in V at a temperature in C."""
    return ideality * BOLTZMANN * (np.asarray(temp, dtype=float) + ZERO_CELSIUS) / CHARGE * math.log(ratio)


def figures(folder, ideality=IDEALITY):
    temp, centre, outer = read_sweep(folder)
    dvbe = centre - outer
    error = reading(dvbe, read_ideality(ideality)) - temp
    return {
        "temp_err": float(np.abs(error).max()),
        "dvbe27": 1e3 * float(np.interp(REFERENCE_TEMP, temp, dvbe)),
    }


def main(ideality=IDEALITY):
    return report("dvbe", lambda folder: figures(folder, ideality), [("temp_err", ".4g"), ("dvbe27", ".5g")])


if __name__ == "__main__":
    sys.exit(main())
