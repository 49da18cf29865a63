"""Optimiser of the cores"""

import argparse
import datetime
import json
import math
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

from hyatherm import BuildError, schematic, sim
from hyatherm.benches.settle import BenchDataError
from hyatherm.benches.tempsweep import GRID_TOLERANCE, TEMPERATURES, fit_line, linearity_error
from hyatherm.sizing import cores
from hyatherm.sizing.reference import commit_id, failing_corners

ROOT = Path(__file__).resolve().parents[2]
SIZING = ROOT / "blocks/tsense/sizing.json"
REPORT = ROOT / "blocks/tsense/sizing-report.md"
LOG = Path("build/optimise/evaluations.json")

MAXFEV = 120
REFINE = 40
SEED = 1
STEP = 0.12
REFINE_STEP = 0.06
WORKERS = 5

# Searched knobs: bounds, and whether the search steps in the logarithm
KNOBS = {
    "alpha": (0.1, 1.0, True),
    "beta": (0.105, 0.5, True),
    "N": (2.0, 16.0, False),
    "K": (2.0, 8.0, False),
    "nb": (1.0, 16.0, True),
    "nd": (1.0, 16.0, True),
    "pb": (1.0, 16.0, True),
    "pd": (1.0, 16.0, True),
    "nc": (0.42, 8.0, True),
    "pc": (0.42, 8.0, True),
}
RATIOS = ("N", "K")

# Limits of the sizing, each with the excess that costs one PENALTY
IDD_LIMIT, IDD_SCALE = 150e-9, 15e-9
SLOPE_LIMIT, SLOPE_SCALE = 2.0e-3, 0.2e-3
AREA_LIMIT, AREA_SCALE = 20000.0, 2000.0
VDIFF_LIMIT, VDIFF_SCALE = 0.050, 0.010
VDS_LIMIT, VDS_SCALE = 0.100, 0.010
SENS_LIMIT, SENS_SCALE = 2.0, 0.2
PENALTY = 10.0
REFUSED = 1000.0

# Drawn area over gate area of tsense_ref's layout (8491 um2 for 2359 um2 of gate)
AREA_PER_GATE = 3.6

SUPPLIES = (1.6, 1.8, 2.0)
REFERENCE_TEMP = 27.0


def log(message):
    print(f"optimise: {message}", flush=True)


# Knob coordinates

def to_unit(choice):
    """Knob values as coordinates from 0 to 1 between their bounds."""
    unit = []
    for name, (low, high, logarithmic) in KNOBS.items():
        value = choice[name]
        if logarithmic:
            unit.append(math.log(value / low) / math.log(high / low))
        else:
            unit.append((value - low) / (high - low))
    return np.array(unit)


def from_unit(unit):
    """Knob values from coordinates, clipped to their bounds."""
    choice = {}
    for (name, (low, high, logarithmic)), value in zip(KNOBS.items(), np.clip(unit, 0.0, 1.0)):
        choice[name] = low * (high / low) ** value if logarithmic else low + (high - low) * value
    return choice


def rounded(choice):
    """Every choice with N and K on a whole number either side, the nearest first."""
    options = []
    for n in sorted({math.floor(choice["N"]), math.ceil(choice["N"])}, key=lambda v: abs(v - choice["N"])):
        for k in sorted({math.floor(choice["K"]), math.ceil(choice["K"])}, key=lambda v: abs(v - choice["K"])):
            options.append(dict(choice, N=int(n), K=int(k)))
    return options


def sizing_for(base, choice):
    """The block's sizing with the cores of one choice."""
    # Write whole ratios as integers, so that the file and the drawing read 5 and not 5.0
    n, k = (int(value) if float(value).is_integer() else float(value) for value in (choice["N"], choice["K"]))
    ratios = {"N": n, "K": k, "alpha_width": round(choice["alpha"], 4), "beta_width": round(choice["beta"], 4)}
    return dict(base, cores={"ratios": ratios, "devices": cores.devices(choice, n=n, k=k)})


def gate_area(sizing):
    total = 0.0
    for part in (sizing["devices"], sizing["cores"]["devices"]):
        for key, device in part.items():
            count = len(device.get("instances", [key])) * device.get("segments", 1) * device.get("mult", 1)
            total += count * device["w"] * device["l"]
    return total


def area_estimate(sizing):
    return AREA_PER_GATE * gate_area(sizing)


# ngspice runs, one deck for each corner with the three supplies in turn

PROBES = ("v(vp) v(vn) idd iout v(xdut.midn) v(xdut.rail) v(xdut.midp) v(xdut.xp) v(xdut.xn) v(xdut.rg)")
COLUMNS = 20


def corner_deck(netlist, corner, kit="sky130A"):
    lines = [f"* tsense cores at {corner}, three supplies", sim.header(corner, 27, kit).rstrip(),
             f".include {netlist}", f".param supply={SUPPLIES[1]:g}", "Vs vdd 0 {supply}", "Vo iout 0 0.9",
             "xdut vdd 0 vp vn iout tsense",
             ".nodeset v(xdut.vng)=0.45 v(xdut.vpg)={supply-0.95} v(xdut.xref.vg)=0.8 v(xdut.xref.x)={supply} "
             "v(xdut.xref.xb)=0",
             ".control", "set num_threads=1"]

    # Re-run the sweep at each supply; alterparam and reset keep the loaded models
    for index, supply in enumerate(SUPPLIES):
        lines += [f"alterparam supply={supply:g}", "reset", "dc temp -40 85 12.5", "let idd = -i(vs)",
                  "let iout = -i(vo)", f"wrdata supply{index}.txt {PROBES}", "destroy all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def read_run(path, corner, vdd):
    """One sweep's figures from its wrdata file, checked against the temperature grid."""
    if not path.is_file():
        raise BenchDataError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchDataError(f"{path}: not a table of numbers ({error})") from None
    if data.shape != (len(TEMPERATURES), COLUMNS) or not np.all(np.isfinite(data)):
        raise BenchDataError(f"{path}: expected {len(TEMPERATURES)} rows of {COLUMNS} numbers, got {data.shape}")
    if np.any(np.abs(data[:, 0::2] - TEMPERATURES[:, None]) > GRID_TOLERANCE):
        raise BenchDataError(f"{path}: not the temperature grid -40 C to 85 C in 12.5 C steps")
    vdiff = data[:, 1] - data[:, 3]
    return {"corner": corner, "vdd": vdd, "vp": data[:, 1], "vn": data[:, 3], "vdiff": vdiff, "slope": fit_line(TEMPERATURES, vdiff)[0],
            "lin_err": linearity_error(TEMPERATURES, vdiff), "idd": data[:, 5], "iout": data[:, 7],
            "margins": cores.margins(data, vdd)}


def corner_runs(netlist, corner, kit="sky130A"):
    folder = sim.run_control(corner_deck(netlist, corner, kit), base="build/sim/optimise", name=corner)
    return [read_run(folder / f"supply{index}.txt", corner, vdd) for index, vdd in enumerate(SUPPLIES)]


def simulate(sizing, kit="sky130A", workers=WORKERS):
    """Every corner at every supply over -40 to 85 C, for one sizing."""
    with tempfile.TemporaryDirectory(prefix="optimise-") as work:
        netlist = cores.netlists(sizing, work)
        with ThreadPoolExecutor(max_workers=workers) as pool:
            found = list(pool.map(lambda corner: corner_runs(netlist, corner, kit), sim.CORNERS))
    return [run for runs in found for run in runs]


# Figures and cost

def at_reference(values):
    return float(np.interp(REFERENCE_TEMP, TEMPERATURES, values))


def supply_sensitivity(low, middle, high):
    """Change of the reading at 27 C from 1.6 V to 2.0 V, in C/V, through the 1.8 V slope."""
    change = abs(at_reference(high["vdiff"]) - at_reference(low["vdiff"])) / (high["vdd"] - low["vdd"])
    return change / max(abs(middle["slope"]), 1e-12)


def figures(runs, area):
    """The objective and the figures that the penalties read, from one sizing's runs."""
    by_key = {(run["corner"], run["vdd"]): run for run in runs}
    expected = {(corner, vdd) for corner in sim.CORNERS for vdd in SUPPLIES}
    if set(by_key) != expected:
        raise BenchDataError(f"runs missing: {sorted(expected - set(by_key))}")
    typical = by_key[("tt", SUPPLIES[1])]

    # Least |V_diff|, zero where it changes sign within a run or between runs
    vdiff = np.concatenate([run["vdiff"] for run in runs])
    one_sign = vdiff.max() < 0 or vdiff.min() > 0
    least_vdiff = float(np.abs(vdiff).min()) if one_sign else 0.0

    slope_run = min(runs, key=lambda run: run["slope"])
    vds_name, vds_run = min(((name, run) for run in runs for name in run["margins"]),
                            key=lambda item: item[1]["margins"][item[0]])
    sens = {corner: supply_sensitivity(*(by_key[(corner, vdd)] for vdd in SUPPLIES)) for corner in sim.CORNERS}
    sens_corner = max(sens, key=sens.get)
    return {
        "lin_err": typical["lin_err"],
        "idd": at_reference(typical["idd"]),
        "slope": slope_run["slope"], "slope_at": f"{slope_run['corner']} {slope_run['vdd']:g} V",
        "area": area,
        "vdiff": least_vdiff,
        "vds": vds_run["margins"][vds_name], "vds_at": f"{vds_name} at {vds_run['corner']} {vds_run['vdd']:g} V",
        "sens": sens[sens_corner], "sens_at": sens_corner,
        "lin_err_corners": max(run["lin_err"] for run in runs if run["vdd"] == SUPPLIES[1]),
    }


def penalties(found):
    """Each limit's penalty, zero inside the limit and rising from zero just past it."""
    def over(value, limit, scale):
        return PENALTY * max(0.0, value - limit) / scale

    def under(value, limit, scale):
        return PENALTY * max(0.0, limit - value) / scale

    return {
        "idd": over(found["idd"], IDD_LIMIT, IDD_SCALE),
        "slope": under(found["slope"], SLOPE_LIMIT, SLOPE_SCALE),
        "area": over(found["area"], AREA_LIMIT, AREA_SCALE),
        "vdiff": under(found["vdiff"], VDIFF_LIMIT, VDIFF_SCALE),
        "vds": under(found["vds"], VDS_LIMIT, VDS_SCALE),
        "sens": over(found["sens"], SENS_LIMIT, SENS_SCALE),
    }


def cost(found):
    return found["lin_err"] + sum(penalties(found).values())


def best(evaluations):
    """The evaluation of least cost; the earlier one on a tie."""
    return min(evaluations, key=lambda item: (item["cost"], item["index"]))


# Search

class Evaluator:
    """Cost of a choice from ngspice, each drawn sizing run once."""

    def __init__(self, base, kit="sky130A", workers=WORKERS, simulate_sizing=None, maxfev=MAXFEV, refine=REFINE):
        self.base = base
        self.maxfev = maxfev
        self.refine = refine
        self.kit = kit
        self.workers = workers
        self.simulate_sizing = simulate_sizing or (lambda sizing: simulate(sizing, kit, workers))
        self.evaluations = []
        self.known = {}
        self.runs = {}

    def __call__(self, choice, stage="search"):
        sizing = sizing_for(self.base, choice)
        key = json.dumps(sizing["cores"], sort_keys=True)
        if key in self.known:
            entry = dict(self.known[key], index=len(self.evaluations) + 1, stage=stage, repeat=True)
        else:
            entry = {"index": len(self.evaluations) + 1, "stage": stage, "repeat": False,
                     "choice": {name: float(value) for name, value in choice.items()}}
            try:
                runs = self.simulate_sizing(sizing)
            except sim.SimulationError as error:
                # Every size is in every corner's deck, so a model that fails stops a deck
                entry.update(cost=REFUSED, failed=str(error).splitlines()[0])
            else:
                found = figures(runs, area_estimate(sizing))
                entry.update(figures=found, penalties=penalties(found), cost=cost(found))
                self.runs[key] = runs
            self.known[key] = {name: value for name, value in entry.items() if name not in ("index", "stage")}
        entry["sizing"] = sizing
        self.evaluations.append(entry)
        log(f"{stage} {entry['index']}: cost {entry['cost']:.3f} " + describe(entry))
        return entry["cost"]


def describe(entry):
    choice = ", ".join(f"{name} {value:.3g}" for name, value in entry["choice"].items())
    if "figures" in entry:
        found = entry["figures"]
        broken = [name for name, value in entry["penalties"].items() if value > 0]
        return f"({choice}): lin_err {found['lin_err']:.3f} C" + (f", past {', '.join(broken)}" if broken else "")
    return f"({choice}): {entry['failed']}"


def refused_sizes(sizing, kit="sky130A"):
    """Every core size whose model stops ngspice at some corner."""
    bad = []
    for name, device in sizing["cores"]["devices"].items():
        if corners := failing_corners(device["model"], device["w"], device["l"], kit):
            bad.append(f"{name} {device['model']} W={device['w']:g} L={device['l']:g} at {', '.join(corners)}")
    return bad


def search(objective, start, maxfev=MAXFEV, step=STEP):
    """Nelder-Mead over unit coordinates from start, at most maxfev evaluations of objective."""
    start = np.asarray(start, dtype=float)
    simplex = [start]
    for axis in range(len(start)):
        vertex = start.copy()
        vertex[axis] += step if start[axis] + step <= 1.0 else -step
        simplex.append(vertex)
    return minimize(objective, start, method="Nelder-Mead", bounds=[(0.0, 1.0)] * len(start),
                    options={"maxfev": maxfev, "initial_simplex": np.array(simplex), "xatol": 1e-3, "fatol": 1e-3})


def optimise(evaluate, start_choice, maxfev=MAXFEV, refine=REFINE):
    """Search from the start, round N and K about the best, then search the widths again with them held."""
    search(lambda unit: evaluate(from_unit(unit)), to_unit(start_choice), maxfev)
    found = best(evaluate.evaluations)
    for choice in rounded(found["choice"]):
        evaluate(choice, stage="rounded")
    whole = best([entry for entry in evaluate.evaluations if entry["stage"] == "rounded"])

    # Hold the whole ratios and search the other knobs from the best rounded choice
    free = [index for index, name in enumerate(KNOBS) if name not in RATIOS]
    held = {name: whole["choice"][name] for name in RATIOS}

    def refined(unit):
        full = to_unit(whole["choice"])
        full[free] = unit
        return evaluate(dict(from_unit(full), **held), stage="refined")

    search(refined, to_unit(whole["choice"])[free], refine, REFINE_STEP)
    return best([entry for entry in evaluate.evaluations if entry["stage"] in ("rounded", "refined")])


def equations_start(sizing, kit="sky130A", workers=WORKERS, size_cores=None):
    """Knob values of the cores' sizing by the equations, worked out in this run from the reference's part alone.

    The cores part of the committed sizing is the last optimiser's output, so it is never read here.
    """
    reference_part = {key: value for key, value in sizing.items() if key != "cores"}
    choice, _, tried, _ = (size_cores or cores.size)(kit=kit, workers=workers, base=reference_part)
    start = {"alpha": choice["alpha"], "beta": choice["beta"], "N": float(cores.N), "K": float(cores.K),
             "nb": choice["nb"], "nd": choice["nd"], "pb": choice["pb"], "pd": choice["pd"],
             "nc": choice.get("nc", cores.TAIL["w"]), "pc": choice.get("pc", cores.TAIL["w"])}
    return start, len(tried)


# Paper's figures from the equations, beside ngspice

PAPER = {"iref_tc": 1885.0, "vn_slope": -2.1, "vthn_slope": -0.63}
FIGURE_TEMPS = tuple(float(temp) for temp in TEMPERATURES)


def relative_slope(temps, values):
    """Least-squares slope over the value of the line at 27 C, in ppm/C."""
    slope, intercept = fit_line(temps, values)
    return 1e6 * slope / (slope * REFERENCE_TEMP + intercept)


def parameter_rows(device, kit="sky130A"):
    from hyatherm.sizing import techparams
    table = techparams.table(device["model"], device["w"], device["l"], corners=("tt",), temps=FIGURE_TEMPS, kit=kit)
    return [table["tt"][techparams.temp_key(temp)] for temp in FIGURE_TEMPS]


def equation_figures(sizing, kit="sky130A"):
    """Iref's temperature coefficient (eq. 7), V_N's slope (eqs. 16 and 19) and Vthn's slope at tt."""
    from hyatherm.sizing import equations
    devices, part = sizing["devices"], sizing["cores"]
    segment = parameter_rows(devices["Mn3"], kit)
    pair = parameter_rows(devices["Mn1"], kit)
    tail = parameter_rows(part["devices"]["Mnc"], kit)
    iref = np.array([equations.reference_current(sizing, s, p, temp) for s, p, temp in zip(segment, pair, FIGURE_TEMPS)])

    # CTAT core with the width ratio for alpha, as equation 19 reads it
    aspect = {name: equations.aspect(part["devices"][name]["w"], part["devices"][name]["l"]) for name in ("Mnb", "Mnc", "Mnd")}
    alpha = part["ratios"]["alpha_width"]
    vn = np.array([equations.v_n(t["vth"], t["eta"], t["mucox"], temp, part["ratios"]["N"], alpha * current,
                                 aspect["Mnb"], aspect["Mnc"], aspect["Mnd"])
                   for t, temp, current in zip(tail, FIGURE_TEMPS, iref)])
    vth = np.array([t["vth"] for t in tail])
    return {"iref_tc": relative_slope(FIGURE_TEMPS, iref), "vn_slope": 1e3 * fit_line(FIGURE_TEMPS, vn)[0],
            "vthn_slope": 1e3 * fit_line(FIGURE_TEMPS, vth)[0], "iref_27": float(np.interp(27.0, FIGURE_TEMPS, iref))}


VTH_DECK = """* Mnc threshold over temperature
{header}Ib 0 g {current:.6g}
X1 g g 0 0 sky130_fd_pr__nfet_01v8 W={w:g} L={l:g}
.save @m.x1.msky130_fd_pr__nfet_01v8[vth]
.control
set num_threads=1
dc temp -40 85 12.5
wrdata vth.txt @m.x1.msky130_fd_pr__nfet_01v8[vth]
.endc
.end
"""


def model_threshold_slope(device, current, kit="sky130A"):
    """Slope of the model's own Vth for Mnc's size, biased as a diode at its core current, in mV/C."""
    deck = VTH_DECK.format(header=sim.header("tt", 27, kit), current=current, w=device["w"], l=device["l"])
    folder = sim.run_control(deck, base="build/sim/optimise", name="vth")
    data = np.loadtxt(folder / "vth.txt", ndmin=2)
    if data.shape != (len(TEMPERATURES), 2):
        raise BenchDataError(f"{folder / 'vth.txt'}: expected {len(TEMPERATURES)} rows of 2 numbers")
    return 1e3 * fit_line(data[:, 0], data[:, 1])[0]


def simulated_figures(sizing, runs, kit="sky130A"):
    """The same three figures from the tt, 1.8 V run of the block and from the model's Vth."""
    typical = next(run for run in runs if run["corner"] == "tt" and run["vdd"] == SUPPLIES[1])
    part = sizing["cores"]
    tail_current = (part["ratios"]["N"] + 1) * part["ratios"]["alpha_width"] * at_reference(typical["iout"])
    return {"iref_tc": relative_slope(TEMPERATURES, typical["iout"]),
            "vn_slope": 1e3 * fit_line(TEMPERATURES, typical["vn"])[0],
            "vthn_slope": model_threshold_slope(part["devices"]["Mnc"], tail_current, kit),
            "iref_27": at_reference(typical["iout"])}


# Results

CORES_TITLE = "# Sizing report: cores"
KNOB_DEVICES = {"alpha": "Mp4, Mp5 (width over the reference unit's)", "beta": "Mn5, Mn6 (width over the reference unit's)",
                "N": "Mp5 (mult)", "K": "Mn6 (mult)", "nb": "Mnb (W, L 4)", "nd": "Mnd (W, L 4)",
                "pb": "Mpb (W, L 4)", "pd": "Mpd (W, L 4)", "nc": "Mnc (W, L 8)", "pc": "Mpc (W, L 8)"}


def write_sizing(final, count, command):
    today = datetime.date.today().isoformat()
    stamp = f"{command} (commit {commit_id()}, {today}, {count} evaluations)"
    data = json.loads(SIZING.read_text())
    reference_stamp = data.pop("generated_by").split("; the cores by ")[0]
    data["cores"] = {"generated_by": stamp, **final["sizing"]["cores"]}
    body = json.dumps(data, indent=1)
    SIZING.write_text('{"generated_by": "' + reference_stamp + "; the cores by " + stamp + '",\n'
                      + body[1:].lstrip("\n") + "\n")


def knob_text(value):
    return f"{value:.4g}"


def report_text(start, final, evaluator, runs, paper_rows, command):
    today = datetime.date.today().isoformat()
    evaluations = evaluator.evaluations
    found = final["figures"]
    lines = [CORES_TITLE, "",
             f"Generated by `{command}`; do not edit. Run: commit {commit_id()}, {today}, {len(evaluations)} "
             f"evaluations ({sum(1 for e in evaluations if e['stage'] == 'search')} by the search, "
             f"{sum(1 for e in evaluations if e['stage'] == 'rounded')} with N and K rounded, "
             f"{sum(1 for e in evaluations if e['stage'] == 'refined')} with them held).", "",
             "The reference keeps its own sizes. The search starts from the cores' sizing by the equations, worked "
             "out at the start of the same run by the code of `python3 -m hyatherm.sizing.cores` from the reference's "
             "part of the sizing alone, so that no earlier result of the optimiser moves the start. It runs scipy's "
             "Nelder-Mead over the knobs below, each scaled to "
             "its bounds (logarithmically for widths), with at most "
             f"{evaluator.maxfev} evaluations. Nelder-Mead draws nothing at random, so the same count repeats the "
             f"result exactly (the seed, {SEED}, is kept for a random search). Every evaluation runs the block's "
             "schematic, transistor reference and rail included, from -40 to 85 C in 12.5 C steps at every corner "
             "and at 1.6 V, 1.8 V and 2.0 V. The cost is lin_err at tt and 1.8 V in C, plus "
             f"{PENALTY:g} for every scale of excess past a limit below. A size whose model stops ngspice at some "
             f"corner stops that corner's deck, so the sizing is refused (cost {REFUSED:g}), and every size of the final sizing "
             "was run alone at every corner, and none fails. N and K are searched as real multipliers, then the whole numbers "
             "either side of the best are evaluated, and the other knobs are searched again from the best of those "
             f"with N and K held, in at most {evaluator.refine} evaluations and steps half as large. The least "
             "cost with whole N and K is kept.", "",
             "## Knobs", "", "| knob | sets | bounds | start | result |", "|---|---|---|---|---|"]
    for name, (low, high, _) in KNOBS.items():
        lines.append(f"| {name} | {KNOB_DEVICES[name]} | {low:g} to {high:g} | {knob_text(start[name])} | "
                     f"{knob_text(final['choice'][name])} |")

    # Limits of the final sizing
    lines += ["", "## Limits", "", "| limit | scale of one penalty | final sizing | where | penalty |", "|---|---|---|---|---|"]
    limits = [("supply current at tt, 27 C, at most 150 nA", f"{IDD_SCALE * 1e9:g} nA", f"{found['idd'] * 1e9:.1f} nA", "tt 1.8 V", "idd"),
              ("slope at least 2 mV/C", f"{SLOPE_SCALE * 1e3:g} mV/C", f"{found['slope'] * 1e3:.3f} mV/C", found["slope_at"], "slope"),
              ("area estimate at most 20000 um2", f"{AREA_SCALE:g} um2", f"{found['area']:.0f} um2",
               f"{AREA_PER_GATE:g} x gate area", "area"),
              ("least \\|V_diff\\| at least 50 mV, one sign", f"{VDIFF_SCALE * 1e3:g} mV", f"{found['vdiff'] * 1e3:.1f} mV",
               "every corner and supply", "vdiff"),
              ("Vds at least 100 mV where a device must saturate", f"{VDS_SCALE * 1e3:g} mV", f"{found['vds'] * 1e3:.1f} mV",
               found["vds_at"], "vds"),
              ("supply sensitivity at most 2 C/V", f"{SENS_SCALE:g} C/V", f"{found['sens']:.2f} C/V", found["sens_at"], "sens")]
    for text, scale, value, where, key in limits:
        lines.append(f"| {text} | {scale} | {value} | {where} | {final['penalties'][key]:.3g} |")

    # Corners
    lines += ["", "## Final sizing over the corners", ""] + cores.corner_table(runs, digits=3)

    # Paper's figures
    equations, simulated = paper_rows
    lines += ["", "## The paper's figures with these sizes", "",
              "The equations take the technology parameters of `hyatherm.sizing.techparams` at tt, alpha as the "
              "width ratio, and Mnc's parameters for the CTAT core. ngspice's V_N and Iref come from the block's tt, "
              "1.8 V run, and its Vthn is the model's own threshold of a diode of Mnc's size at its core current. "
              "These are compared, and pass or fail nothing.", "",
              "| figure | paper | equations, these sizes | ngspice |", "|---|---|---|---|",
              f"| Iref temperature coefficient (ppm/C) | {PAPER['iref_tc']:g} | {equations['iref_tc']:.0f} | {simulated['iref_tc']:.0f} |",
              f"| Iref at 27 C (nA) | | {equations['iref_27'] * 1e9:.2f} | {simulated['iref_27'] * 1e9:.2f} |",
              f"| V_N slope (mV/C) | {PAPER['vn_slope']:g} | {equations['vn_slope']:.3f} | {simulated['vn_slope']:.3f} |",
              f"| Vthn slope (mV/C) | {PAPER['vthn_slope']:g} | {equations['vthn_slope']:.3f} | {simulated['vthn_slope']:.3f} |"]

    # Evaluation log
    lines += ["", "## Evaluations", "", "A repeat is a sizing that was run before, whose cost is reused.", "",
              "| # | stage | " + " | ".join(KNOBS) + " | lin_err (C) | past | cost |",
              "|---|---|" + "---|" * len(KNOBS) + "---|---|---|"]
    for entry in evaluations:
        knobs = " | ".join(knob_text(entry["choice"][name]) for name in KNOBS)
        if "figures" in entry:
            past = ", ".join(name for name, value in entry["penalties"].items() if value > 0) or "none"
            lin = f"{entry['figures']['lin_err']:.3f}"
        else:
            past, lin = "ngspice failed", ""
        stage = entry["stage"] + (" (repeat)" if entry["repeat"] else "")
        lines.append(f"| {entry['index']} | {stage} | {knobs} | {lin} | {past} | {entry['cost']:.3f} |")
    return "\n".join(lines) + "\n"


def write_report(text):
    """Replace the cores' part of the sizing report, keeping the reference's part above it."""
    old = REPORT.read_text() if REPORT.is_file() else ""
    kept = old.split("\n" + CORES_TITLE + "\n")[0].rstrip("\n")
    REPORT.write_text((kept + "\n\n" if kept else "") + text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hyatherm.sizing.optimise")
    parser.add_argument("--maxfev", type=int, default=MAXFEV, help="evaluations allowed to the search")
    parser.add_argument("--refine", type=int, default=REFINE, help="evaluations allowed with N and K held")
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    command = "python3 -m hyatherm.sizing.optimise" + (f" --maxfev {args.maxfev}" if args.maxfev != MAXFEV else "")
    command += f" --refine {args.refine}" if args.refine != REFINE else ""
    try:
        base = schematic.load_sizing(SIZING)
        log("the cores' sizing by the equations, worked out in this run from the reference's part alone")
        start, checked = equations_start(base, workers=args.workers)
        evaluator = Evaluator(base, workers=args.workers, maxfev=args.maxfev, refine=args.refine)
        log(f"search from the equations' sizing of this run ({checked} choices checked by ngspice; "
            + ", ".join(f"{name} {knob_text(value)}" for name, value in start.items())
            + f"), at most {args.maxfev} and {args.refine} evaluations")
        final = optimise(evaluator, start, args.maxfev, args.refine)
        if final["cost"] >= REFUSED:
            raise BuildError("no sizing with whole N and K could be run")
        runs = evaluator.runs[json.dumps(final["sizing"]["cores"], sort_keys=True)]
        log("every size of the final sizing alone at every corner")
        if bad := refused_sizes(final["sizing"]):
            raise BuildError("the final sizing draws sizes whose model fails: " + "; ".join(bad))
        log("the paper's figures from the equations and from ngspice")
        paper_rows = (equation_figures(final["sizing"]), simulated_figures(final["sizing"], runs))
    except BuildError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_sizing(final, len(evaluator.evaluations), command)
    write_report(report_text(start, final, evaluator, runs, paper_rows, command))
    LOG.parent.mkdir(parents=True, exist_ok=True)
    LOG.write_text(json.dumps([{key: value for key, value in entry.items() if key != "sizing"}
                               for entry in evaluator.evaluations], indent=1, default=str))
    log(f"final lin_err {final['figures']['lin_err']:.3f} C, cost {final['cost']:.3f}; "
        f"wrote {SIZING.relative_to(ROOT)} and {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
