"""Temperature sweep figures"""

import sys
from pathlib import Path

import numpy as np

from hyatherm.benches.settle import FLAT_SLOPE, TRANSFER, BenchDataError, read_columns, read_transfer, report

TEMPERATURES = np.linspace(-40.0, 85.0, 11)
GRID_TOLERANCE = 1e-6
REFERENCE_TEMP = 27.0
ON_THRESHOLD = 1e-9

# lin_err of a curve whose fitted slope is under FLAT_SLOPE
FLAT_LINEARITY = 1000.0

# Limits of one mismatch sample for the within figure
WITHIN_LINEARITY = 1.5
WITHIN_SLOPE = 1.0
WITHIN_CURRENT = 1.0


def read_sweep(folder):
    """Temperature, vp, vn, idd and iout of the sweep, each checked against the grid."""
    path = Path(folder) / "tempsweep.txt"
    data = read_columns(path, 8)
    temp = data[:, 0]

    # Check the scale written before every vector
    if np.any(np.abs(data[:, 0::2] - temp[:, None]) > GRID_TOLERANCE):
        raise BenchDataError(f"{path}: the temperature columns disagree")
    if np.any(np.diff(temp) <= 0):
        raise BenchDataError(f"{path}: the temperature does not increase")
    if len(temp) != len(TEMPERATURES) or np.any(np.abs(temp - TEMPERATURES) > GRID_TOLERANCE):
        raise BenchDataError(f"{path}: the temperature grid is not -40 C to 85 C in 12.5 C steps")
    return temp, data[:, 1], data[:, 3], data[:, 5], data[:, 7]


def fit_line(temp, values):
    """Least-squares slope and intercept of values against temperature."""
    slope, intercept = np.polyfit(np.asarray(temp, dtype=float), np.asarray(values, dtype=float), 1)
    return float(slope), float(intercept)


def linearity_error(temp, vdiff):
    """Largest deviation of V_diff from its own best-fit line, in C; FLAT_LINEARITY for a flat curve."""
    temp, vdiff = np.asarray(temp, dtype=float), np.asarray(vdiff, dtype=float)
    slope, intercept = fit_line(temp, vdiff)
    if abs(slope) < FLAT_SLOPE:
        return FLAT_LINEARITY
    deviation = np.abs(vdiff - (slope * temp + intercept))
    return float(deviation.max() / abs(slope))


def least_magnitude(vdiff):
    """Least |V_diff| in mV; 0 when V_diff reaches or crosses zero on the grid."""
    vdiff = np.asarray(vdiff, dtype=float)
    if vdiff.min() <= 0.0 <= vdiff.max():
        return 0.0
    return float(1e3 * np.abs(vdiff).min())


def current_tc(temp, current):
    """Slope of the best-fit line of the current over its value at 27 C, in ppm/C; 0 for a dead reference."""
    slope, intercept = fit_line(temp, current)
    middle = slope * REFERENCE_TEMP + intercept
    if middle < ON_THRESHOLD:
        return 0.0
    return float(1e6 * slope / middle)


def transfer_error(temp, vdiff, v0, slope):
    """Largest |T_read - T| in C, where T_read = 27 + (V_diff - v0) / slope."""
    temp, vdiff = np.asarray(temp, dtype=float), np.asarray(vdiff, dtype=float)
    reading = REFERENCE_TEMP + (vdiff - v0) / slope
    return float(np.abs(reading - temp).max())


def trim_error(temp, vdiff, slope):
    """Largest |T_read - T| in C after the offset at 27 C is removed, T_read = 27 + (V_diff - V_diff(27 C)) / slope."""
    temp, vdiff = np.asarray(temp, dtype=float), np.asarray(vdiff, dtype=float)

    # Interpolate V_diff at 27 C between the grid points either side
    above = int(np.searchsorted(temp, REFERENCE_TEMP))
    if above == 0 or above == len(temp):
        raise BenchDataError(f"the sweep does not straddle {REFERENCE_TEMP:g} C")
    below = above - 1
    share = (REFERENCE_TEMP - temp[below]) / (temp[above] - temp[below])
    trimmed = vdiff[below] + share * (vdiff[above] - vdiff[below])

    reading = REFERENCE_TEMP + (vdiff - trimmed) / slope
    return float(np.abs(reading - temp).max())


def figures(folder, transfer=TRANSFER):
    temp, vp, vn, idd, iout = read_sweep(folder)
    vdiff = vp - vn
    slope = 1e3 * fit_line(temp, vdiff)[0]
    lin_err = linearity_error(temp, vdiff)
    v0, published_slope = read_transfer(transfer)
    tf_err = transfer_error(temp, vdiff, v0, published_slope)
    iout_min = 1e9 * float(iout.min())

    # Judge one sample against the mismatch limits
    within = lin_err <= WITHIN_LINEARITY and slope >= WITHIN_SLOPE and iout_min >= WITHIN_CURRENT

    # Print the one error under two names: tf_err is judged at tt and abs_err on every mismatch sample
    return {
        "idd_max": 1e9 * float(idd.max()),
        "iout_min": iout_min,
        "slope": slope,
        "lin_err": lin_err,
        "within": int(within),
        "vdiff_min": least_magnitude(vdiff),
        "iref_tc": current_tc(temp, iout),
        "tf_err": tf_err,
        "abs_err": tf_err,
        "trim_err": trim_error(temp, vdiff, published_slope),
    }


def main(transfer=TRANSFER):
    return report("tempsweep", lambda folder: figures(folder, transfer), [
        ("idd_max", ".5g"),
        ("iout_min", ".5g"),
        ("slope", ".6g"),
        ("lin_err", ".6g"),
        ("within", "d"),
        ("vdiff_min", ".5g"),
        ("iref_tc", ".5g"),
        ("tf_err", ".6g"),
        ("abs_err", ".6g"),
        ("trim_err", ".6g"),
    ])


if __name__ == "__main__":
    sys.exit(main())
