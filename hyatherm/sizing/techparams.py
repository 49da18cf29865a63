"""Technology parameters from single-device sweeps"""

import json
from pathlib import Path

import numpy as np

from hyatherm import BuildError, sim
from hyatherm.sizing.equations import thermal_voltage

CACHE = Path("build/techparams")


def sweep_deck(model, w, l, corner, temp_c, kit="sky130A"):
    # Diode connection keeps the device saturated at every gate voltage
    polarity = -1 if model.startswith("pfet") else 1
    return (f"* {model} W={w} L={l} sweep\n" + sim.header(corner, temp_c, kit)
            + f"Vg g 0 0\nX1 g g 0 0 sky130_fd_pr__{model} W={w} L={l}\n"
            + f".dc Vg 0 {polarity * 1.8} {polarity * 0.005}\n.end\n")


def fit(vgs, current, temp_c):
    """eta from the steepest subthreshold slope; Vth and mu*Cox*S from the square law."""
    vgs = np.abs(np.asarray(vgs))
    current = np.abs(np.asarray(current))
    if np.any(current <= 0):
        raise BuildError("sweep has a zero or negative current")
    log_current = np.log(current)
    slope = np.gradient(log_current, vgs)
    weak = (current < 1e-3 * current.max()) & (current > 1e-6 * current.max())
    if weak.sum() < 5:
        raise BuildError("sweep has no subthreshold region")
    eta = 1.0 / (slope[weak].max() * thermal_voltage(temp_c))

    root = np.sqrt(current)
    gain = np.gradient(root, vgs)
    peak = int(np.argmax(gain))
    vth = vgs[peak] - root[peak] / gain[peak]
    return {"eta": float(eta), "vth": float(vth), "k": float(2 * gain[peak] ** 2)}


def extract(model, w, l, corner, temp_c, kit="sky130A", base="build/sim/techparams"):
    result = sim.run(sweep_deck(model, w, l, corner, temp_c, kit), base=base, name="sweep")
    current = result.trace("i(vg)")
    vgs = result.raw.get_axis()
    values = fit(vgs, current, temp_c)
    values["mucox"] = values.pop("k") / (w / l)
    return values


def table(model, w, l, corners=sim.CORNERS, temps=(-40.0, 27.0, 85.0), kit="sky130A"):
    """eta, Vth and mu*Cox against corner and temperature, cached in build/."""
    tag = "_".join(corners) + "_" + "_".join(f"{t:g}" for t in temps)
    path = CACHE / f"{kit}_{model}_w{w:g}_l{l:g}_{tag}.json"
    if path.is_file():
        return json.loads(path.read_text())
    data = {corner: {str(t): extract(model, w, l, corner, t, kit) for t in temps} for corner in corners}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1))
    return data
