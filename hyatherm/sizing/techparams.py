"""Technology parameters from single-device sweeps"""

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from hyatherm import BuildError, kit, sim
from hyatherm.sizing.equations import thermal_voltage

CACHE = Path("build/techparams")
ROOT = Path(__file__).resolve().parents[2]
SIZING = ROOT / "blocks/tsense/sizing.json"
TEMPS = tuple(sorted([-40.0 + 12.5 * step for step in range(11)] + [27.0]))
SHOWN = (-40.0, 27.0, 85.0)
WORKERS = 3
DRAIN = 1.0
STEP = 0.005

# Gate sweeps in the n sense. The native conducts at Vgs = 0, so its sweep starts at -1 V.
SWEEPS = {
    "nfet_01v8": (0.0, 1.8),
    "pfet_01v8": (0.0, 1.8),
    "pfet_01v8_hvt": (0.0, 1.8),
    "nfet_03v3_nvt": (-1.0, 1.8),
}

# Weak-inversion window against the largest current of the sweep
WEAK_LOW = 1e-6
WEAK_HIGH = 1e-3


def log(message):
    print(f"techparams: {message}", flush=True)


def polarity(model):
    return -1 if model.startswith("pfet") else 1


def gate_range(model):
    if model not in SWEEPS:
        raise BuildError(f"no gate sweep is defined for {model} (known: {', '.join(SWEEPS)})")
    return SWEEPS[model]


def describe(model, w, l, corner=None, temp_c=None):
    text = f"{model} W={w:g} L={l:g}"
    if corner is not None:
        text += f" at {corner}"
    if temp_c is not None:
        text += f", {temp_c:g} C"
    return text


def sweep_deck(model, w, l, corner, temp_c, kit="sky130A"):
    sign = polarity(model)
    start, stop = gate_range(model)

    # Read the source current, because the drain current carries the 1 pA of gmin across the drain junction
    return (f"* {model} W={w} L={l} gate sweep at |Vds| {DRAIN:g} V\n" + sim.header(corner, temp_c, kit)
            + f"Vd d 0 {sign * DRAIN:g}\nVg g 0 0\nVs s 0 0\n"
            + f"X1 d g s 0 sky130_fd_pr__{model} W={w} L={l}\n"
            + f".dc Vg {sign * start:g} {sign * stop:g} {sign * STEP:g}\n.end\n")


def fit(vgs, current, temp_c):
    """eta, Vth and k of one gate sweep, in the n sense (gate voltage rising, current positive).

    eta is 1 / (VT * s), where s is the steepest slope of ln(I) against Vgs inside the weak-inversion window
    (1e-6 to 1e-3 of the sweep's largest current). Vth and k come from the square law I = k/2 (Vgs - Vth)^2
    laid on the point of steepest sqrt(I): k = 2 (d sqrt(I)/dVgs)^2 and Vth is the intercept of that tangent.
    Vth is signed, so a native device can return a negative value.
    """
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if vgs.shape != current.shape or vgs.size < 10:
        raise BuildError("sweep has too few points")
    if np.any(np.diff(vgs) <= 0):
        raise BuildError("gate voltage must rise along the sweep")
    if not np.all(np.isfinite(current)) or np.any(current <= 0):
        raise BuildError("sweep has a zero or negative current")

    # Take eta from the steepest slope in weak inversion
    top = current.max()
    weak = (current > WEAK_LOW * top) & (current < WEAK_HIGH * top)
    if weak.sum() < 5 or current[0] >= WEAK_LOW * top:
        raise BuildError(f"sweep has no subthreshold region (it starts at {current[0] / top:.1e} of its largest current)")
    slope = np.gradient(np.log(current), vgs)
    eta = 1.0 / (slope[weak].max() * thermal_voltage(temp_c))

    # Lay the square law on the steepest sqrt(I)
    root = np.sqrt(current)
    gain = np.gradient(root, vgs)
    peak = int(np.argmax(gain))
    if vgs[peak] <= vgs[weak].max():
        raise BuildError("sweep has no strong-inversion region above its subthreshold region")
    vth = vgs[peak] - root[peak] / gain[peak]
    return {"eta": float(eta), "vth": float(vth), "k": float(2 * gain[peak] ** 2)}


def parameters(model, w, l, corner, temp_c, result):
    """eta, Vth and mu*Cox of one sweep result; pfet values are turned into the n sense first."""
    sign = polarity(model)
    try:
        values = fit(sign * np.real(result.trace("v(g)")), sign * np.real(result.trace("i(vs)")), temp_c)
    except BuildError as error:
        raise BuildError(f"{describe(model, w, l, corner, temp_c)}: {error}") from error
    values["mucox"] = values.pop("k") / (w / l)
    return values


def extract(model, w, l, corner, temp_c, kit="sky130A", base="build/sim/techparams"):
    """eta, Vth (signed for nfets, a magnitude for pfets) and mu*Cox in A/V^2 of one device, from one sweep."""
    try:
        result = sim.run(sweep_deck(model, w, l, corner, temp_c, kit), base=base, name="sweep")
    except sim.SimulationError as error:
        raise BuildError(f"{describe(model, w, l, corner, temp_c)}: {error}") from error
    return parameters(model, w, l, corner, temp_c, result)


# Cache

def temp_key(temp_c):
    return str(float(temp_c))


def cache_path(model, w, l, kit="sky130A"):
    return CACHE / f"{kit}_{model}_w{w:g}_l{l:g}.json"


def method(model):
    return {"vds": DRAIN, "sweep": list(gate_range(model)), "step": STEP, "weak": [WEAK_LOW, WEAK_HIGH]}


def load(path, model, w, l, kit):
    blank = {"kit": kit, "model": model, "w": w, "l": l, "method": method(model), "corners": {}}
    if not path.is_file():
        return blank
    data = json.loads(path.read_text())
    return data if data.get("method") == blank["method"] else blank


def save(path, data):
    # Write a new file and rename it, so that a reader never sees half a table
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f"{path.name}.{os.getpid()}")
    partial.write_text(json.dumps(data, indent=1))
    partial.replace(path)


def table(model, w, l, corners=sim.CORNERS, temps=TEMPS, kit="sky130A", workers=WORKERS, progress=None):
    """eta, Vth and mu*Cox of one device against corner and temperature, as table[corner][str(temp)].

    Every value is that of fit() at |Vds| 1 V: Vth is signed for nfets and a magnitude for pfets, mu*Cox is
    in A/V^2. Points are kept in build/techparams, one file a kit, model, W and L, and only the missing ones
    are simulated. A corner whose run fails raises BuildError and leaves no value behind.
    """
    path = cache_path(model, w, l, kit)
    data = load(path, model, w, l, kit)
    workers = max(1, min(workers, WORKERS))

    # Simulate what the cache lacks, one corner at a time
    for corner in corners:
        known = data["corners"].setdefault(corner, {})
        missing = [float(temp) for temp in temps if temp_key(temp) not in known]
        if not missing:
            continue
        decks = [sweep_deck(model, w, l, corner, temp, kit) for temp in missing]
        results = sim.run_many(decks, base="build/sim/techparams", workers=workers)
        failed = []
        for temp, result in zip(missing, results):
            if isinstance(result, Exception):
                failed.append((temp, result))
            else:
                known[temp_key(temp)] = parameters(model, w, l, corner, temp, result)
        save(path, data)
        if failed:
            temps_text = ", ".join(f"{temp:g}" for temp, _ in failed)
            reason = str(failed[0][1]).split(": ", 1)[-1]
            raise BuildError(f"{describe(model, w, l, corner)} fails at {temps_text} C: {reason}")
        if progress:
            progress(f"{describe(model, w, l, corner)}: {len(missing)} temperatures")

    return {corner: {temp_key(temp): data["corners"][corner][temp_key(temp)] for temp in temps} for corner in corners}


# Command line

def sizing_devices(path):
    """(model, W, L) of every device of a sizing file that names a model, W and L per segment."""
    devices = json.loads(Path(path).read_text())["devices"]
    found = []
    for name, device in devices.items():
        if "model" not in device:
            continue
        if "w" not in device or "l" not in device:
            raise BuildError(f"{path}: {name} names {device['model']} but no W and L")
        found.append((device["model"], float(device["w"]), float(device["l"])))
    return found


def parse_device(text):
    parts = text.split(":")
    if len(parts) == 1:
        return parts[0], None, None
    if len(parts) != 3:
        raise BuildError(f"device {text}: write MODEL or MODEL:W:L")
    try:
        return parts[0], float(parts[1]), float(parts[2])
    except ValueError as error:
        raise BuildError(f"device {text}: W and L must be numbers") from error


def chosen_devices(sizing, models):
    specs = [parse_device(text) for text in models or []]
    sized = [spec for spec in specs if spec[1] is not None]
    names = {spec[0] for spec in specs if spec[1] is None}

    # Read the sizing file when it is named, when a model is named without a size, or when nothing is given
    devices = list(sized)
    if sizing or names or not sized:
        listed = sizing_devices(sizing or SIZING)
        devices += [device for device in listed if not names or device[0] in names]
    unique = list(dict.fromkeys(devices))
    for model, _, _ in unique:
        gate_range(model)
    return unique


def print_table(model, w, l, values, shown):
    print(f"\n{describe(model, w, l)} (|Vds| {DRAIN:g} V, Vth {'magnitude' if polarity(model) < 0 else 'signed'})")
    print(f"{'corner':<7}{'temp C':>8}{'eta':>8}{'Vth V':>9}{'muCox uA/V2':>13}")
    for corner, points in values.items():
        for temp in shown:
            point = points.get(temp_key(temp))
            if point:
                print(f"{corner:<7}{temp:>8g}{point['eta']:>8.3f}{point['vth']:>9.3f}{point['mucox'] * 1e6:>13.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hyatherm.sizing.techparams",
                                     description="eta, Vth and mu*Cox against corner and temperature")
    parser.add_argument("--sizing", type=Path,
                        help="sizing file whose devices name a model, W and L (default blocks/tsense/sizing.json)")
    parser.add_argument("--models", nargs="+", metavar="MODEL[:W:L]",
                        help="a model with its size, or a model name that keeps only those devices of the sizing file")
    parser.add_argument("--corners", nargs="+", choices=sim.CORNERS, default=list(sim.CORNERS))
    parser.add_argument("--show", nargs="+", type=float, default=list(SHOWN), metavar="TEMP",
                        help="temperatures printed; every temperature of the grid is built and cached")
    parser.add_argument("--workers", type=int, default=WORKERS, help=f"parallel ngspice runs, at most {WORKERS}")
    parser.add_argument("--kit", default=kit.KIT)
    args = parser.parse_args(argv)
    if unknown := [temp for temp in args.show if temp_key(temp) not in map(temp_key, TEMPS)]:
        parser.error(f"--show {unknown[0]:g} is not on the grid ({', '.join(f'{temp:g}' for temp in TEMPS)})")

    try:
        devices = chosen_devices(args.sizing, args.models)
    except (BuildError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Build each device's table, then print the temperatures asked for
    log(f"{len(devices)} devices, {len(args.corners)} corners, {len(TEMPS)} temperatures, "
        f"{min(args.workers, WORKERS)} workers")
    failures = []
    for number, (model, w, l) in enumerate(devices, 1):
        log(f"device {number} of {len(devices)}: {describe(model, w, l)}")
        try:
            values = table(model, w, l, args.corners, TEMPS, args.kit, args.workers, progress=log)
        except BuildError as error:
            log(f"error: {error}")
            failures.append(str(error))
            continue
        print_table(model, w, l, values, args.show)
        print(f"(every temperature in {cache_path(model, w, l, args.kit)})", flush=True)

    if failures:
        print(f"\nerror: {len(failures)} of {len(devices)} devices failed", file=sys.stderr)
        for failure in failures:
            print(f"  {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
