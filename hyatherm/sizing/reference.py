"""Sizing of the beta-multiplier reference"""

import argparse
import datetime
import itertools
import json
import math
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hyatherm import BuildError, kit, sim
from hyatherm.benches import line, settle
from hyatherm.sizing import equations, pelgrom

ROOT = Path(__file__).resolve().parents[2]
SIZING = ROOT / "blocks/tsense/sizing.json"
REPORT = ROOT / "blocks/tsense/sizing-report.md"
STARTUP_DECK = ROOT / "blocks/tsense/benches/startup.sp"
IREF_DECK = ROOT / "blocks/tsense/benches/iref.sp"

TARGET = 10e-9
SIGMA_GOAL = 0.04
LINE_GOAL = 2.5
SETTLE_LIMIT = 1e-3
BRANCH_LIMIT = 1e-9
MAXFEV = 24
SEED = 1
WORKERS = 4

# Drawn in the schematic: unit groups, segment counts and the 1:8 pair
DRAWN = {
    "Mp": {"instances": ["Mp1", "Mp2", "Mp3", "Mpx"], "model": "pfet_01v8", "segments": 2},
    "Mpc": {"instances": ["Mp1c", "Mp2c", "Mp3c", "Mpxc"], "model": "pfet_01v8"},
    "Mn1": {"model": "nfet_01v8"},
    "Mn2": {"model": "nfet_01v8", "mult": 8},
    "Mout": {"model": "nfet_01v8"},
    "Mn1c": {"model": "nfet_01v8"},
    "Mn2c": {"model": "nfet_01v8", "mult": 8},
    "Moutc": {"model": "nfet_01v8"},
    "Mn3": {"model": "nfet_01v8", "segments": 8},
    "Mn4": {"model": "nfet_01v8", "segments": 16},
    "Mnl": {"model": "nfet_01v8"},
    "Mc": {"model": "nfet_01v8", "w": 4.0, "l": 4.0},
    "Mip": {"model": "pfet_01v8", "w": 0.42, "l": 1.0},
    "Min": {"model": "nfet_01v8", "w": 0.42, "l": 4.0},
    "Mkp": {"model": "nfet_01v8"},
    "Mkn": {"model": "pfet_01v8"},
}

# Searched sizes: each knob sets W and L of the devices it names
KNOBS = {
    "pmos": (("Mp",), "pfet_01v8", (4.0, 6.0, 8.0, 12.0), (16.0, 20.0)),
    "pmos_cascode": (("Mpc",), "pfet_01v8", (10.0, 20.0), (1.0, 2.0)),
    "pair": (("Mn1", "Mn2", "Mout"), "nfet_01v8", (2.0, 4.0, 6.0, 8.0), (16.0, 20.0)),
    "pair_cascode": (("Mn1c", "Mn2c", "Moutc"), "nfet_01v8", (5.0, 10.0), (1.0, 2.0)),
    "triode": (("Mn3", "Mn4"), "nfet_01v8", (0.42, 0.5, 0.6), (16.0, 20.0)),
    "kick": (("Mkp",), "nfet_01v8", (0.42, 1.0), (1.0, 4.0)),
    "inject": (("Mkn",), "pfet_01v8", (2.0, 4.0), (1.0,)),
    "pull_down": (("Mnl",), "nfet_01v8", (0.42,), (8.0, 16.0)),
}
START = {"pmos": (8.0, 20.0), "pmos_cascode": (20.0, 1.0), "pair": (4.0, 20.0), "pair_cascode": (10.0, 1.0),
         "triode": (0.5, 20.0), "kick": (0.42, 1.0), "inject": (4.0, 1.0), "pull_down": (0.42, 16.0)}


def log(message):
    print(f"sizing: {message}", flush=True)


# Model checks

def model_deck(model, w, l, corner, kit):
    return (f"* {model} W={w} L={l} model check\n" + sim.header(corner, 27, kit)
            + f"Vd d 0 0.9\nX1 d d 0 0 sky130_fd_pr__{model} W={w} L={l}\n.op\n.end\n")


def failing_corners(model, w, l, kit="sky130A", corners=sim.CORNERS, workers=4, cache=Path("build/modelcheck.json")):
    """Corners at which the kit's model for this size stops ngspice."""
    key = f"{kit} {model} {w:g} {l:g} {' '.join(corners)}"
    known = json.loads(cache.read_text()) if cache and cache.is_file() else {}
    if key in known:
        return known[key]
    decks = [model_deck(model, w, l, corner, kit) for corner in corners]
    results = sim.run_many(decks, base="build/sim/models", workers=workers)
    bad = [corner for corner, result in zip(corners, results) if isinstance(result, sim.SimulationError)]
    if cache:
        known[key] = bad
        cache.parent.mkdir(parents=True, exist_ok=True)
        cache.write_text(json.dumps(known, indent=0))
    return bad


def allowed_sizes(kit="sky130A"):
    """Each knob's (W, L) pairs whose model runs at every corner, and the refused ones."""
    allowed, refused = {}, []
    for knob, (_, model, widths, lengths) in KNOBS.items():
        allowed[knob] = []
        for w, l in itertools.product(widths, lengths):
            bad = failing_corners(model, w, l, kit)
            if bad:
                refused.append((model, w, l, tuple(bad)))
            else:
                allowed[knob].append((w, l))
        if not allowed[knob]:
            raise BuildError(f"every size of {knob} fails at some corner")
    for key, device in DRAWN.items():
        if "w" in device and (bad := failing_corners(device["model"], device["w"], device["l"], kit)):
            raise BuildError(f"{key}: {device['model']} W={device['w']} L={device['l']} fails at {', '.join(bad)}")
    return allowed, sorted(set(refused))


# Candidates

def candidate(choice):
    """A sizing from one (W, L) per knob."""
    devices = json.loads(json.dumps(DRAWN))
    for knob, (w, l) in choice.items():
        for key in KNOBS[knob][0]:
            devices[key].update(w=w, l=l)
    if missing := [key for key, device in devices.items() if "w" not in device]:
        raise BuildError(f"no size for {', '.join(missing)}")
    return {"devices": devices}


def draws(allowed, count, seed=SEED):
    """The starting point, then distinct random choices from the allowed sizes, count in all."""
    if any(START[knob] not in allowed[knob] for knob in KNOBS):
        raise BuildError("the starting sizes hold a size that a corner refuses")
    rng = np.random.default_rng(seed)
    chosen, seen = [dict(START)], {tuple(START.values())}
    total = math.prod(len(sizes) for sizes in allowed.values())
    while len(chosen) < min(count, total):
        choice = {knob: sizes[rng.integers(len(sizes))] for knob, sizes in allowed.items()}
        if tuple(choice.values()) not in seen:
            seen.add(tuple(choice.values()))
            chosen.append(choice)
    return chosen


# Benches on the schematic

# Put the cell alone in the block's place, because the startup deck drives the block and the reference is sized
# before the cores that it biases. The resistors give vp and vn a node each.
CELL_AS_BLOCK = """.subckt tsense vdd vss vp vn iout
xref vdd vss iout vpg vng tsense_ref
Rp vp vss 1e9
Rn vn vss 1e9
.ends"""


def bench_run(deck_path, netlist, corner, temp, vdd, name, stand_in=None):
    """Run a bench deck of blocks/tsense/benches on a netlist; return the folder that holds its files."""
    lines = Path(deck_path).read_text().splitlines()
    head = [lines[0], sim.header(corner, temp).rstrip(), f".param vdd={vdd:g}", f".include {netlist}"]
    if stand_in:
        head.append(stand_in)
    deck = "\n".join(head + lines[1:]) + "\n"
    return sim.run_control(deck, base="build/sim/sizing", name=name)


def startup_run(netlist, corner="ss", temp=-40.0, vdd=1.8):
    """The startup bench on the cell alone, from a netlist that holds tsense_ref."""
    return bench_run(STARTUP_DECK, netlist, corner, temp, vdd, "startup", stand_in=CELL_AS_BLOCK)


def startup_time(netlist, corner="ss", temp=-40.0, vdd=1.6):
    return max(settle.settle_times(startup_run(netlist, corner, temp, vdd)).values())


def supply_line(netlist, corner="tt", temp=27.0):
    """Reference copy at 1.8 V and its line sensitivity in %/V, from the iref bench."""
    return line.figures(bench_run(IREF_DECK, netlist, corner, temp, 1.8, "iref"))


BRANCH = (("mnl", "nfet"), ("mkp", "nfet"), ("mkn", "pfet"), ("mip", "pfet"))


def operating_point(netlist, corner="tt", temp=27.0, vdd=1.8):
    probes = [f"@m.xdut.x{name}.msky130_fd_pr__{kind}_01v8[id]" for name, kind in BRANCH]
    deck = (f"* tsense_ref operating point\n" + sim.header(corner, temp) + f".include {netlist}\n"
            + f"Vdd vdd 0 {vdd}\nVo iout 0 0.9\nxdut vdd 0 iout vpg vng tsense_ref\n"
            + pelgrom.nodeset("xdut", vdd)
            + ".save all " + " ".join(probes) + "\n.op\n.end\n")
    result = sim.run(deck, base="build/sim/sizing", name="op")
    branch = sum(abs(result.value(f"i({probe})")) for probe in probes)
    return {"iout": -result.value("i(vo)"), "idd": -result.value("i(vdd)"), "branch": branch,
            "vds3": result.value("v(xdut.s)")}


def evaluate(choice):
    """Figures of one sizing on the schematic; a failed simulation gives an infinite cost, never a pass."""
    sizing = candidate(choice)
    figures = {"choice": choice}
    try:
        with tempfile.TemporaryDirectory(prefix="sizing-") as work:
            netlist = pelgrom.netlist_for(sizing, work)
            figures.update(operating_point(netlist))
            figures["line"] = supply_line(netlist)["line"]
            figures["settle"] = startup_time(netlist)
            spread = pelgrom.estimate(netlist)
            figures["sigma"] = spread["sigma"]
            figures["terms"] = spread["terms"][:5]
    except (BuildError, settle.BenchDataError) as error:
        figures["error"] = str(error).splitlines()[0]
    figures["cost"] = cost(figures)
    return figures


def cost(figures):
    """Distance from the target current, plus the spread, the line and penalties past each goal."""
    if "error" in figures:
        return math.inf
    value = abs(math.log(max(figures["iout"], 1e-15) / TARGET))
    value += figures["sigma"] / SIGMA_GOAL + figures["line"] / LINE_GOAL
    value += 10 * max(0.0, figures["sigma"] / SIGMA_GOAL - 1)
    value += 10 * max(0.0, figures["line"] / LINE_GOAL - 1)
    value += 10 * max(0.0, figures["settle"] / SETTLE_LIMIT - 1) if math.isfinite(figures["settle"]) else 100
    value += 10 * max(0.0, figures["branch"] / BRANCH_LIMIT - 1)
    return value


EXTREMES = [("tt", 27.0, 1.8), ("ss", -40.0, 1.6), ("ss", -40.0, 2.0), ("ff", 85.0, 1.6), ("ff", 85.0, 2.0),
            ("sf", 85.0, 2.0), ("fs", 85.0, 2.0)]


def extremes(sizing):
    """Operating point over the range, and the line sensitivity at each corner at 27 C."""
    with tempfile.TemporaryDirectory(prefix="sizing-") as work:
        netlist = pelgrom.netlist_for(sizing, work)
        points = [(corner, temp, vdd, operating_point(netlist, corner, temp, vdd)) for corner, temp, vdd in EXTREMES]
        lines = {corner: supply_line(netlist, corner)["line"] for corner in sim.CORNERS}
        settles = {corner: startup_time(netlist, corner) for corner in sim.CORNERS}
    return points, lines, settles


def size(maxfev=MAXFEV, seed=SEED, workers=WORKERS, kit="sky130A"):
    allowed, refused = allowed_sizes(kit)
    for model, w, l, bad in refused:
        log(f"refused {model} W={w} L={l}: model fails at {', '.join(bad)}")

    # Evaluate the starting point and random draws, limited by count
    choices = draws(allowed, maxfev, seed)
    log(f"{len(choices)} evaluations on {workers} workers, seed {seed}")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        evaluations = list(pool.map(evaluate, choices))
    for number, figures in enumerate(evaluations, 1):
        log(f"eval {number}: {describe(figures)}")
    best = min(evaluations, key=lambda figures: figures["cost"])
    if not math.isfinite(best["cost"]):
        raise BuildError("no sizing could be evaluated")

    # Predict the chosen current by equation 7
    sizing = candidate(best["choice"])
    best["predicted"] = equation_7(sizing, kit)
    best["extremes"], best["lines"], best["settles"] = extremes(sizing)
    return sizing, best, evaluations, refused


def equation_7(sizing, kit="sky130A"):
    from hyatherm.sizing import techparams

    devices = sizing["devices"]
    segment = techparams.table("nfet_01v8", devices["Mn3"]["w"], devices["Mn3"]["l"], corners=("tt",), temps=(27.0,), kit=kit)
    pair = techparams.table("nfet_01v8", devices["Mn1"]["w"], devices["Mn1"]["l"], corners=("tt",), temps=(27.0,), kit=kit)
    return equations.reference_current(sizing, segment["tt"]["27.0"], pair["tt"]["27.0"])


def describe(figures):
    sizes = ", ".join(f"{knob} {w:g}/{l:g}" for knob, (w, l) in figures["choice"].items())
    if "error" in figures:
        return f"{sizes}: {figures['error']}"
    return (f"{sizes}: iout {figures['iout'] * 1e9:.2f} nA, sigma {figures['sigma'] * 100:.2f} %, line "
            f"{figures['line']:.2f} %/V, settle {figures['settle'] * 1e3:.3f} ms, branch {figures['branch'] * 1e12:.3g} pA, "
            f"cost {figures['cost']:.3f}")


def commit_id():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() or "uncommitted"


def write(sizing, best, evaluations, refused, command):
    today = datetime.date.today().isoformat()
    stamp = f"{command} (commit {commit_id()}, {today}, {len(evaluations)} evaluations)"
    body = json.dumps({"devices": sizing["devices"], "reference": {
        "iout_tt_27_nA": round(best["iout"] * 1e9, 3),
        "idd_tt_27_nA": round(best["idd"] * 1e9, 3),
        "startup_branch_tt_27_pA": round(best["branch"] * 1e12, 3),
        "settle_ss_m40_1v6_ms": round(best["settle"] * 1e3, 4),
        "line_tt_27_pct_per_V": round(best["line"], 3),
        "pelgrom_sigma_tt_27_pct": round(best["sigma"] * 100, 3),
        "eq7_tt_27_nA": round(best["predicted"] * 1e9, 3)}}, indent=1)

    # Keep the cores and their note, which the cores' sizing writes
    if SIZING.is_file() and "cores" in (old := json.loads(SIZING.read_text())):
        body = body.rstrip().rstrip("}").rstrip() + ',\n "cores": ' + json.dumps(old["cores"], indent=1).replace("\n", "\n ") + "\n}"
        stamp += "; the cores by " + old["cores"]["generated_by"]
    SIZING.write_text('{"generated_by": "' + stamp + '",\n' + body[1:].lstrip("\n") + "\n")

    knobs = list(KNOBS)
    rows = ["| " + " | ".join(knobs) + " | iout (nA) | sigma (%) | line (%/V) | settle (ms) | branch (pA) | cost |",
            "|" + "---|" * (len(knobs) + 6)]
    for e in sorted(evaluations, key=lambda figures: figures["cost"]):
        sizes = " | ".join(f"{e['choice'][knob][0]:g} / {e['choice'][knob][1]:g}" for knob in knobs)
        if "error" in e:
            rows.append(f"| {sizes} | {e['error']} | | | | | inf |")
            continue
        rows.append(f"| {sizes} | {e['iout'] * 1e9:.2f} | {e['sigma'] * 100:.2f} | {e['line']:.2f} | "
                    f"{e['settle'] * 1e3:.3f} | {e['branch'] * 1e12:.3g} | {e['cost']:.3f} |")
    members = "\n".join(f"| {knob} | {', '.join(KNOBS[knob][0])} | {KNOBS[knob][1]} |" for knob in knobs)
    spread = ["| corner | temperature (C) | vdd (V) | iout (nA) | idd (nA) | start-up branch (pA) |", "|---|---|---|---|---|---|"]
    for corner, temp, vdd, point in best["extremes"]:
        spread.append(f"| {corner} | {temp:g} | {vdd:g} | {point['iout'] * 1e9:.2f} | {point['idd'] * 1e9:.2f} | "
                      f"{point['branch'] * 1e12:.3g} |")
    corners = ["| corner | line at 27 C (%/V) | settling at -40 C, 1.6 V (ms) |", "|---|---|---|"]
    corners += [f"| {corner} | {best['lines'][corner]:.2f} | {best['settles'][corner] * 1e3:.3f} |" for corner in sim.CORNERS]
    terms = ["| instance | sigma Vth (mV) | d ln I / d Vth (1/V) | share of sigma/mean (%) |", "|---|---|---|---|"]
    terms += [f"| {t['instance']} | {t['sigma_vth'] * 1e3:.3f} | {t['sensitivity']:.1f} | {t['term'] * 100:.2f} |"
              for t in best["terms"]]
    sources = "\n".join(f"- {pelgrom.mismatch_source(model)}".replace(str(kit.pdk_root()), "$PDK_ROOT")
                        for model in ("nfet_01v8", "pfet_01v8"))
    refusals = "\n".join(f"- {model} W {w} um, L {l} um: model stops ngspice at {', '.join(bad)}"
                         for model, w, l, bad in refused)
    # Keep the cores' part, which the optimiser writes
    cores_part = ""
    if REPORT.is_file() and "\n# Sizing report: cores\n" in (old_report := REPORT.read_text()):
        cores_part = "\n# Sizing report: cores\n" + old_report.split("\n# Sizing report: cores\n", 1)[1]
    REPORT.write_text(f"""# Sizing report: reference

Generated by `{command}`; do not edit. Run: commit {commit_id()}, {today}.

Every knob below sets W and L (um) of the devices it names, with the topology, the segment counts and the 1:8 pair
drawn in the schematic. Each size is first run at all five corners, and a size whose model fails anywhere is
refused. The search evaluates the starting sizing and then random draws from the allowed sizes (seed {SEED}),
{len(evaluations)} in all, on the schematic: the operating point at tt, 27 C and 1.8 V, the iref bench (line
sensitivity from 1.6 V to 2.0 V), the start-up bench at ss, -40 C and 1.6 V, and a Pelgrom estimate of
sigma(Iref)/Iref. The cost is |ln(Iref / 10 nA)| + sigma / {SIGMA_GOAL:g} + line / {LINE_GOAL:g} %/V, with penalties
past each of those goals, for settling over {SETTLE_LIMIT * 1e3:g} ms and for a start-up branch over 1 nA.

| knob | devices | model |
|---|---|---|
{members}

{chr(10).join(rows)}

Chosen: {', '.join(f'{knob} W {w:g} um, L {l:g} um' for knob, (w, l) in best['choice'].items())}.
Equation 7 predicts {best['predicted'] * 1e9:.2f} nA against {best['iout'] * 1e9:.2f} nA from ngspice.

The chosen sizing's operating point on the schematic over the range:

{chr(10).join(spread)}

Its line sensitivity and start-up at every corner:

{chr(10).join(corners)}

The largest terms of its Pelgrom estimate ({best['sigma'] * 100:.2f} % at tt, 27 C, 1.8 V):

{chr(10).join(terms)}

The threshold mismatch is read from the kit's model files:

{sources}

Sizes refused because a corner's model fails:

{refusals or '- none'}
""" + cores_part)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hyatherm.sizing.reference")
    parser.add_argument("--maxfev", type=int, default=MAXFEV)
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    try:
        sizing, best, evaluations, refused = size(args.maxfev, workers=args.workers)
        write(sizing, best, evaluations, refused, f"python3 -m hyatherm.sizing.reference --maxfev {args.maxfev}")
    except BuildError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {SIZING.relative_to(ROOT)} and {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
