"""Start-up settling figures."""

import os
import sys
from pathlib import Path

import numpy as np

# Read from 2 ms after the start of the ramp
WINDOW_START = 2e-3
ON_THRESHOLD = 1e-9


class BenchDataError(Exception):
    pass


def read_columns(path, columns):
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise BenchDataError(f"{path}:{number}: expected {columns} columns, got {len(fields)}")
        try:
            rows.append([float(f) for f in fields])
        except ValueError:
            raise BenchDataError(f"{path}:{number}: not a number: {line.strip()}") from None
    if not rows:
        raise BenchDataError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchDataError(f"{path}: holds nan or inf")
    return data


def settle_error(time, current, on_current, start=WINDOW_START):
    """Largest deviation from the ON current after start, in percent; 100 when the ON state is not on."""
    if not on_current >= ON_THRESHOLD:
        return 100.0
    time = np.asarray(time)
    window = time >= start
    if window.sum() < 2 or time[-1] <= start:
        raise BenchDataError("no samples after the start of the window")
    deviation = np.abs(np.asarray(current)[window] - on_current)
    return float(100.0 * deviation.max() / on_current)


def settle_time(time, current, on_current, tolerance=0.01):
    """Time after which the current stays within tolerance of the ON current; inf when it never does."""
    if not on_current >= ON_THRESHOLD:
        return float("inf")
    outside = np.abs(np.asarray(current) - on_current) > tolerance * on_current
    if outside[-1]:
        return float("inf")
    if not outside.any():
        return float(time[0])
    return float(np.asarray(time)[np.nonzero(outside)[0][-1] + 1])


def figures(folder):
    on = read_columns(Path(folder) / "startup_on.txt", 2)
    on_current = float(on[0, 1])
    tran = read_columns(Path(folder) / "startup_tran.txt", 4)
    time = tran[:, 0]
    if not np.array_equal(time, tran[:, 2]):
        raise BenchDataError("startup_tran.txt: the two time columns differ")
    if np.any(np.diff(time) <= 0):
        raise BenchDataError("startup_tran.txt: time does not increase")
    ramp, held = tran[:, 1], tran[:, 3]
    errors = [settle_error(time, ramp, on_current), settle_error(time, held, on_current)]
    return {
        "settle_err": max(errors),
        "iout_final": min(ramp[-1], held[-1]) * 1e9,
        "ion": on_current * 1e9,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(folder)
    except BenchDataError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print(f"settle_err = {result['settle_err']:.4g}")
    print(f"iout_final = {result['iout_final']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
