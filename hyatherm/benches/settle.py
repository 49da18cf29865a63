"""Start-up settling figures"""

import os
import sys
from pathlib import Path

import numpy as np

# Window of the settling error, from the start of each run
WINDOW_START = 2e-3
WINDOW_END = 10e-3
ON_THRESHOLD = 1e-9
RUNS = ("ramp", "held")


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


def read_on_current(folder):
    path = Path(folder) / "startup_on.txt"
    data = read_columns(path, 2)
    if len(data) != 1:
        raise BenchDataError(f"{path}: expected one operating point, got {len(data)} rows")
    return float(data[0, 1])


def read_run(folder, run):
    path = Path(folder) / f"startup_{run}.txt"
    data = read_columns(path, 2)
    time, current = data[:, 0], data[:, 1]
    if np.any(np.diff(time) <= 0):
        raise BenchDataError(f"{path}: time does not increase")
    if time[-1] < WINDOW_END * (1 - 1e-9):
        raise BenchDataError(f"{path}: ends at {time[-1]:.4g} s, before the window ends at {WINDOW_END:g} s")
    return time, current


def window(time, start=WINDOW_START):
    time = np.asarray(time)
    inside = time >= start
    if inside.sum() < 2 or time[-1] <= start:
        raise BenchDataError("no samples after the start of the window")
    return inside


def settle_error(time, current, on_current, start=WINDOW_START):
    """Largest deviation from the ON current after start, in percent; 100 when the ON state is not on."""
    inside = window(time, start)
    if not on_current >= ON_THRESHOLD:
        return 100.0
    deviation = np.abs(np.asarray(current)[inside] - on_current)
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
    on_current = read_on_current(folder)
    runs = {run: read_run(folder, run) for run in RUNS}
    errors = [settle_error(time, current, on_current) for time, current in runs.values()]
    finals = [current[-1] for _, current in runs.values()]
    return {
        "settle_err": max(errors),
        "iout_final": float(min(finals)) * 1e9,
        "ion": on_current * 1e9,
    }


def settle_times(folder):
    """1 % settling time of each run, in seconds; inf for a run that never settles."""
    on_current = read_on_current(folder)
    times = {}
    for run in RUNS:
        time, current = read_run(folder, run)
        window(time)
        times[run] = settle_time(time, current, on_current)
    return times


def report(tag, figures, printed):
    """Print the named figures of the run in $SIGNOFF_DIR; print none and return 1 when its data is bad."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(folder)
    except BenchDataError as error:
        print(f"{tag}: {error}", file=sys.stderr)
        return 1
    for name, form in printed:
        print(f"{name} = {result[name]:{form}}")
    return 0


def main():
    return report("settle", figures, [("settle_err", ".4g"), ("iout_final", ".4g")])


if __name__ == "__main__":
    sys.exit(main())
