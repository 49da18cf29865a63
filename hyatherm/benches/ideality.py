"""Ideality of one pnp_05v5 unit"""

import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from hyatherm import BuildError, kit, sim
from hyatherm.benches import dvbe
from hyatherm.benches.settle import BenchDataError, read_columns

DEVICE = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
DECK = Path("blocks/primitives/benches/dvbe.sp")
OUTPUT = Path("blocks/primitives/dvbe_ideality.json")
CORNER = "tt"
TEMP = 27.0
POINTS = 9
CURRENT_TOLERANCE = 1e-6

PARAM = re.compile(r"^\s*\.param\s+iemit\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkg])?", re.IGNORECASE)
SCALES = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise BuildError(f"not a SPICE number: {text}")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALES[suffix]


def bench_current(deck=DECK):
    """The emitter current iemit of the dvbe bench, in A."""
    found = PARAM.findall(kit.existing(deck, "dvbe bench").read_text())
    if len(found) != 1:
        raise BuildError(f"{deck} must set .param iemit exactly once, not {len(found)} times")
    current = spice_number(found[0])
    if not current > 0:
        raise BuildError(f"{deck}: iemit must be positive, not {found[0]}")
    return current


def currents(top, ratio=dvbe.RATIO, points=POINTS):
    """Log-spaced currents from top / ratio to top, the span that the array's units see."""
    return top * np.logspace(-math.log10(ratio), 0.0, points)


def unit_deck(levels, corner=CORNER, temp=TEMP):
    values = " ".join(f"{value:.6e}" for value in levels)

    # Sweep one unit through every current by alter, a .op each, appended to one file
    return f"""* ideality of one {DEVICE}
{sim.header(corner, temp)}Ie 0 feed {levels[-1]:.6e}
Vm feed e 0
X1 0 0 e {DEVICE}
.control
set appendwrite
foreach current {values}
  alter ie dc = $current
  op
  let emitter = i(vm)
  wrdata unit.txt emitter v(e)
end
.endc
.end
"""


def read_points(path, levels):
    """(current, VBE) of each .op, checked against the currents asked for."""
    data = read_columns(path, 4)
    if len(data) != len(levels):
        raise BenchDataError(f"{path}: {len(data)} operating points, {len(levels)} asked for")
    current, voltage = data[:, 1], data[:, 3]
    if np.any(np.abs(current - levels) > CURRENT_TOLERANCE * np.abs(levels)):
        raise BenchDataError(f"{path}: the emitter currents are not the ones asked for")
    return current, voltage


def fit(current, voltage, temp=TEMP):
    """Ideality from the least-squares slope of VBE against ln I at one temperature in C."""
    current, voltage = np.asarray(current, dtype=float), np.asarray(voltage, dtype=float)
    if len(current) < 2 or len(current) != len(voltage):
        raise BenchDataError("the fit needs two or more points of current and voltage")
    if not np.all(np.isfinite(current)) or not np.all(np.isfinite(voltage)) or np.any(current <= 0):
        raise BenchDataError("the fit needs positive finite currents and finite voltages")
    if np.ptp(np.log(current)) < 1e-3:
        raise BenchDataError("the currents of the fit do not span a range")
    slope = np.polyfit(np.log(current), voltage, 1)[0]
    thermal = dvbe.BOLTZMANN * (temp + dvbe.ZERO_CELSIUS) / dvbe.CHARGE
    return float(slope / thermal)


def measure(deck=DECK, base="build/sim/ideality"):
    top = bench_current(deck)
    levels = currents(top)
    print(f"ideality: {DEVICE} at {CORNER}, {TEMP:g} C, {POINTS} currents from {levels[0]:.4g} A to {top:.4g} A",
          flush=True)
    folder = sim.run_control(unit_deck(levels), base, "ideality")
    current, voltage = read_points(folder / "unit.txt", levels)
    return top, current, voltage, fit(current, voltage)


def simulator():
    """The ngspice release, from its banner."""
    done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    found = re.search(r"ngspice-\S+", done.stdout)
    if done.returncode != 0 or not found:
        raise BuildError("ngspice --version gave no release")
    return found.group(0)


def record(top, current, voltage, ideality):
    return {
        "generator": dvbe.GENERATOR,
        "device": DEVICE,
        "simulator": simulator(),
        "corner": CORNER,
        "temp": TEMP,
        "deck": str(DECK),
        "current": top,
        "points": [[float(f"{i:.6e}"), round(float(v), 7)] for i, v in zip(current, voltage)],
        "ideality": round(ideality, 6),
    }


def text(content):
    """JSON with one key a line and one point a line."""
    lines = []
    for key, value in content.items():
        if key == "points":
            rows = ",\n".join(f"  {json.dumps(point)}" for point in value)
            lines.append(f' "{key}": [\n{rows}\n ]')
        else:
            lines.append(f" {json.dumps(key)}: {json.dumps(value)}")
    return "{\n" + ",\n".join(lines) + "\n}\n"


def main(output=OUTPUT):
    try:
        top, current, voltage, ideality = measure()
    except (BuildError, BenchDataError) as error:
        print(f"ideality: {error}", file=sys.stderr)
        return 1
    try:
        content = record(top, current, voltage, ideality)
    except BuildError as error:
        print(f"ideality: {error}", file=sys.stderr)
        return 1
    Path(output).write_text(text(content))
    print(f"ideality: n = {ideality:.6f}, written to {output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:2]))
