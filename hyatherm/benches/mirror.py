"""Ratio error of a current mirror"""

import sys
from pathlib import Path

import numpy as np

from hyatherm.benches.settle import BenchDataError, read_columns, report


def ratio_error(inputs, outputs, ratios):
    """Largest |I_out / (M I_in) - 1| over the points, in %."""
    inputs, outputs, ratios = (np.asarray(values, dtype=float) for values in (inputs, outputs, ratios))
    if np.any(inputs <= 0) or np.any(ratios <= 0):
        raise BenchDataError("input currents and nominal ratios must be positive")
    return float(np.max(100.0 * np.abs(outputs / (ratios * inputs) - 1.0)))


def deviation_at_least(inputs, outputs, ratios):
    """Signed I_out / (M I_in) - 1 at the smallest input current, in %."""
    inputs, outputs, ratios = (np.asarray(values, dtype=float) for values in (inputs, outputs, ratios))
    ratio_error(inputs, outputs, ratios)
    least = int(np.argmin(inputs))
    return float(100.0 * (outputs[least] / (ratios[least] * inputs[least]) - 1.0))


def figures(folder):
    path = Path(folder) / "mirror_op.txt"
    points = read_columns(path, 4)
    columns = points[:, 1], points[:, 2], points[:, 3]
    return {"ratio_err": ratio_error(*columns), "ratio_dev": deviation_at_least(*columns)}


def main():
    return report("mirror", figures, [("ratio_err", ".4g"), ("ratio_dev", ".4g")])


if __name__ == "__main__":
    sys.exit(main())
