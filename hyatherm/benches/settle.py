"""Start-up settling figures"""

import os
import re
import sys
from pathlib import Path

import numpy as np

# Window of the settling error, from the start of each run
WINDOW_START = 2e-3
WINDOW_END = 10e-3
ON_THRESHOLD = 1e-9
RUNS = ("ramp", "held")

# Reading printed in place of vdiff_settle when the ON point is not on, since V_diff then has no ON value
OFF_READING = 1000.0

# A fitted slope under 1 nV/C counts as flat. The fit of a constant curve leaves rounding
# noise rather than an exact zero, and dividing by it would give an arbitrary figure.
FLAT_SLOPE = 1e-9

# Published transfer function, read from the project's root where signoff starts the post
TRANSFER = Path("blocks/tsense/transfer.spice")
TRANSFER_PARAMETERS = ("tf_v0", "tf_s")
PARAM_LINE = re.compile(r"\.param\s+(\w+)\s*=\s*(\S+)", re.IGNORECASE)
PLAIN_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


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


def read_current_and_vdiff(path):
    """Scale, iout and V_diff of one wrdata file, which writes the scale before each vector."""
    data = read_columns(path, 4)
    if np.any(data[:, 0] != data[:, 2]):
        raise BenchDataError(f"{path}: the scale columns disagree")
    return data[:, 0], data[:, 1], data[:, 3]


def read_on_point(folder):
    """Current and V_diff at the ON operating point."""
    path = Path(folder) / "startup_on.txt"
    _, current, vdiff = read_current_and_vdiff(path)
    if len(current) != 1:
        raise BenchDataError(f"{path}: expected one operating point, got {len(current)} rows")
    return float(current[0]), float(vdiff[0])


def read_on_current(folder):
    return read_on_point(folder)[0]


def read_run(folder, run):
    path = Path(folder) / f"startup_{run}.txt"
    time, current, vdiff = read_current_and_vdiff(path)
    if np.any(np.diff(time) <= 0):
        raise BenchDataError(f"{path}: time does not increase")
    if time[-1] < WINDOW_END * (1 - 1e-9):
        raise BenchDataError(f"{path}: ends at {time[-1]:.4g} s, before the window ends at {WINDOW_END:g} s")
    return time, current, vdiff


def read_transfer(path=TRANSFER):
    """tf_v0 in V and tf_s in V/C of the published transfer function."""
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path}: missing")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue

        # Take plain numbers only, so that a SPICE suffix is refused rather than misread
        match = PARAM_LINE.fullmatch(line)
        if not match:
            raise BenchDataError(f"{path}:{number}: not a .param line: {line}")
        name, value = match.group(1).lower(), match.group(2)
        if name not in TRANSFER_PARAMETERS:
            raise BenchDataError(f"{path}:{number}: unknown parameter {name}")
        if name in found:
            raise BenchDataError(f"{path}:{number}: {name} given twice")
        if not PLAIN_NUMBER.fullmatch(value):
            raise BenchDataError(f"{path}:{number}: not a number: {value}")
        found[name] = float(value)

    for name in TRANSFER_PARAMETERS:
        if name not in found:
            raise BenchDataError(f"{path}: no {name}")
    if abs(found["tf_s"]) < FLAT_SLOPE:
        raise BenchDataError(f"{path}: tf_s {found['tf_s']:g} V/C is flat")
    return found["tf_v0"], found["tf_s"]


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


def vdiff_error(time, vdiff, on_vdiff, slope, on_current, start=WINDOW_START):
    """Largest deviation of V_diff from its ON value after start, in C through slope in V/C; OFF_READING when off."""
    inside = window(time, start)
    if not on_current >= ON_THRESHOLD:
        return OFF_READING
    deviation = np.abs(np.asarray(vdiff)[inside] - on_vdiff)
    return float(deviation.max() / abs(slope))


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


def figures(folder, transfer=TRANSFER):
    on_current, on_vdiff = read_on_point(folder)
    runs = {run: read_run(folder, run) for run in RUNS}
    slope = read_transfer(transfer)[1]
    errors = [settle_error(time, current, on_current) for time, current, _ in runs.values()]
    finals = [current[-1] for _, current, _ in runs.values()]
    readings = [vdiff_error(time, vdiff, on_vdiff, slope, on_current) for time, _, vdiff in runs.values()]
    return {
        "settle_err": max(errors),
        "iout_final": float(min(finals)) * 1e9,
        "vdiff_settle": max(readings),
        "ion": on_current * 1e9,
    }


def settle_times(folder):
    """1 % settling time of each run, in seconds; inf for a run that never settles."""
    on_current = read_on_current(folder)
    times = {}
    for run in RUNS:
        time, current, _ = read_run(folder, run)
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


def main(transfer=TRANSFER):
    return report("settle", lambda folder: figures(folder, transfer),
                  [("settle_err", ".4g"), ("iout_final", ".4g"), ("vdiff_settle", ".4g")])


if __name__ == "__main__":
    sys.exit(main())
