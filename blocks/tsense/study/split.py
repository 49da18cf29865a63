"""Matched pairs split into halves"""

import argparse
import importlib.util
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# Let the script run from a checkout that is not installed
ROOT = Path(__file__).resolve().parents[3]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from hyatherm import BuildError, sim
from hyatherm.benches.settle import BenchDataError
from hyatherm.benches.tempsweep import fit_line, read_sweep
from hyatherm.sizing.reference import commit_id

NETLIST = ROOT / "build/netlist/tsense.spice"
DECK = ROOT / "blocks/tsense/benches/tempsweep.sp"
FOLDER = ROOT / "build/study/split"
SUPPLY = 1.8

# Devices split in each drawing: the wider of each pair alone, or both devices of each pair
SPLITS = {"wider halves (B D B)": ("Mnb", "Mpb"), "both halves (B D D B)": ("Mnb", "Mnd", "Mpb", "Mpd")}


def log(message):
    print(f"split: {message}", flush=True)


def cores_module():
    spec = importlib.util.spec_from_file_location("cores", ROOT / "blocks/tsense/cores.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def halve(text, names, grid):
    """The netlist with each named device drawn as two parallel halves, each on Magic's width grid."""
    text = re.sub(r"\n\+", " ", text)
    lines, found = [], set()
    for line in text.splitlines():
        name = line.split()[0][1:] if line[:1].upper() == "X" else None
        if name not in names:
            lines.append(line)
            continue
        width = float(re.search(r"\bW=(\S+)", line)[1])
        half = round(math.floor(width / 2 / grid + 0.5 + 1e-9) * grid, 6)
        for index in (1, 2):
            lines.append(re.sub(r"\bW=\S+", f"W={half:g}", line.replace(f"X{name} ", f"X{name}_{index} ", 1), count=1))
        found.add(name)
    if missing := sorted(set(names) - found):
        raise BuildError(f"{NETLIST.name} holds no {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def sweep(netlist, corner):
    """Temperatures and V_diff of one tempsweep run."""
    folder = sim.run_control(sim.bench_deck(DECK, netlist, corner, 27, SUPPLY), base=FOLDER, name="tempsweep")
    temp, vp, vn, _, _ = read_sweep(folder)
    return temp, vp - vn


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 blocks/tsense/study/split.py")
    parser.add_argument("--workers", type=int, default=3)
    args = parser.parse_args(argv)
    try:
        text = NETLIST.read_text() if NETLIST.is_file() else None
        if text is None:
            raise BuildError(f"{NETLIST}: missing, run make netlist")
        grid = cores_module().DEVICE_GRID

        # Write one netlist for each drawing
        FOLDER.mkdir(parents=True, exist_ok=True)
        netlists = {"whole": NETLIST}
        for label, names in SPLITS.items():
            path = FOLDER / f"tsense_{len(names)}.spice"
            path.write_text(halve(text, names, grid))
            netlists[label] = path

        # Sweep every drawing at every corner
        jobs = [(label, corner) for corner in sim.CORNERS for label in netlists]
        log(f"{len(jobs)} sweeps at {SUPPLY:g} V, commit {commit_id()}")
        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            results = dict(zip(jobs, pool.map(lambda job: sweep(netlists[job[0]], job[1]), jobs)))
    except (BuildError, BenchDataError) as error:
        print(f"split: {error}", file=sys.stderr)
        return 1

    # Compare each split with the whole devices
    print("| corner | drawing | largest change of V_diff (mV) | change of slope (%) |")
    print("|---|---|---|---|")
    for corner in sim.CORNERS:
        temp, whole = results[("whole", corner)]
        slope, _ = fit_line(temp, whole)
        for label in SPLITS:
            _, vdiff = results[(label, corner)]
            change = np.abs(vdiff - whole).max() * 1e3
            print(f"| {corner} | {label} | {change:.2f} | {100 * (fit_line(temp, vdiff)[0] / slope - 1):+.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
