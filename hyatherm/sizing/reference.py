"""Sizing of the beta-multiplier reference"""

import argparse
import datetime
import json
import math
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from hyatherm import BuildError, schematic, sim
from hyatherm.benches import settle
from hyatherm.sizing import equations, techparams

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "blocks/tsense/tsense_ref.sch"
SIZING = ROOT / "blocks/tsense/sizing.json"
REPORT = ROOT / "blocks/tsense/sizing-report.md"
STARTUP_DECK = ROOT / "blocks/tsense/benches/startup.sp"

TARGET = 10e-9
SETTLE_LIMIT = 1e-3
BRANCH_LIMIT = 1e-9
MAXFEV = 6

# Fixed by the drawing: mirror units, pair ratio and start-up devices
BASE = {
    "Mp": {"instances": ["Mp1", "Mp2", "Mp3", "Mpx"], "model": "pfet_01v8", "w": 1.0, "l": 10.0},
    "Mn1": {"model": "nfet_01v8", "w": 1.0, "l": 1.0},
    "Mn2": {"model": "nfet_01v8", "w": 1.0, "l": 1.0, "mult": 8},
    "Mout": {"model": "nfet_01v8", "w": 1.0, "l": 1.0},
    "Mn3": {"model": "nfet_01v8", "segments": 8},
    "Mn4": {"model": "nfet_01v8", "segments": 16},
    "Mnl": {"model": "nfet_01v8", "w": 0.42, "l": 16.0},
    "Mc": {"model": "nfet_01v8", "w": 4.0, "l": 4.0},
    "Mk1": {"model": "pfet_01v8", "w": 0.42, "l": 4.0},
    "Mk2": {"model": "pfet_01v8", "w": 0.42, "l": 4.0},
}
SEGMENT_WIDTHS = (0.42, 0.5, 0.6, 0.8, 1.0)
SEGMENT_LENGTHS = (12.0, 16.0, 20.0)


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


def candidate(w, l):
    devices = json.loads(json.dumps(BASE))
    for key in ("Mn3", "Mn4"):
        devices[key].update(w=w, l=l)
    return {"devices": devices}


def netlist_for(sizing, work):
    stamped = Path(work) / "tsense_ref.sch"
    stamped.write_text(schematic.stamp_text(SCHEMATIC.read_text(), sizing))
    return schematic.netlist(stamped, work)


def operating_point(netlist, corner="tt", temp=27.0, vdd=1.8):
    deck = (f"* tsense_ref operating point\n" + sim.header(corner, temp) + f".include {netlist}\n"
            + f"Vdd vdd 0 {vdd}\nVo iout 0 0.9\nxdut vdd 0 iout tsense_ref\n"
            + f".nodeset v(xdut.vng)=0.45 v(xdut.vpg)={vdd - 0.95} v(xdut.vg)=0.8 v(xdut.x)={vdd}\n"
            + ".save all @m.xdut.xmnl.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmk1.msky130_fd_pr__pfet_01v8[id]"
            + " @m.xdut.xmk2.msky130_fd_pr__pfet_01v8[id]\n.op\n.end\n")
    result = sim.run(deck, base="build/sim/sizing", name="op")
    branch = sum(abs(result.value(f"i({name})")) for name in (
        "@m.xdut.xmnl.msky130_fd_pr__nfet_01v8[id]", "@m.xdut.xmk1.msky130_fd_pr__pfet_01v8[id]",
        "@m.xdut.xmk2.msky130_fd_pr__pfet_01v8[id]"))
    return {"iout": -result.value("i(vo)"), "idd": -result.value("i(vdd)"), "branch": branch,
            "vds3": result.value("v(xdut.s)")}


def startup_run(netlist, corner="ss", temp=-40.0, vdd=1.8):
    """Run the start-up bench on a netlist; return the folder that holds its files."""
    lines = STARTUP_DECK.read_text().splitlines()
    deck = "\n".join([lines[0], sim.header(corner, temp).rstrip(), f".param vdd={vdd:g}", f".include {netlist}"]
                     + lines[1:]) + "\n"
    return sim.run_control(deck, base="build/sim/sizing", name="startup")


def startup_time(netlist, corner="ss", temp=-40.0, vdd=1.8):
    return max(settle.settle_times(startup_run(netlist, corner, temp, vdd)).values())


EXTREMES = [("tt", 27.0, 1.8), ("ss", -40.0, 1.6), ("ss", -40.0, 2.0), ("ff", 85.0, 1.6), ("ff", 85.0, 2.0),
            ("sf", 85.0, 2.0), ("fs", 85.0, 2.0)]


def extremes(sizing):
    """Reference copy and start-up branch current of a sizing at the corners of the operating range."""
    with tempfile.TemporaryDirectory(prefix="sizing-") as work:
        netlist = netlist_for(sizing, work)
        return [(corner, temp, vdd, operating_point(netlist, corner, temp, vdd)) for corner, temp, vdd in EXTREMES]


def cost(figures):
    value = abs(math.log(max(figures["iout"], 1e-15) / TARGET))
    value += 10 * max(0.0, figures["settle"] / SETTLE_LIMIT - 1) if math.isfinite(figures["settle"]) else 100
    value += 10 * max(0.0, figures["branch"] / BRANCH_LIMIT - 1)
    return value


def size(maxfev=MAXFEV, kit="sky130A", log=print):
    # Refuse every size whose model fails at a corner
    fixed = {(d["model"], d["w"], d["l"]) for d in BASE.values() if "w" in d}
    for model, w, l in sorted(fixed):
        bad = failing_corners(model, w, l, kit)
        if bad:
            raise BuildError(f"{model} W={w} L={l}: model fails at {', '.join(bad)}")
    allowed, refused = [], []
    for w in SEGMENT_WIDTHS:
        for l in SEGMENT_LENGTHS:
            bad = failing_corners("nfet_01v8", w, l, kit)
            (refused if bad else allowed).append((w, l, bad))
    for w, l, bad in refused:
        log(f"refused nfet_01v8 W={w} L={l}: model fails at {', '.join(bad)}")

    # Rank by equation 7
    pair = techparams.table("nfet_01v8", BASE["Mn1"]["w"], BASE["Mn1"]["l"], corners=("tt",), temps=(27.0,))
    ranked = []
    for w, l, _ in allowed:
        segment = techparams.table("nfet_01v8", w, l, corners=("tt",), temps=(27.0,))
        predicted = equations.reference_current(candidate(w, l), segment["tt"]["27.0"], pair["tt"]["27.0"])
        ranked.append((abs(math.log(predicted / TARGET)), w, l, predicted))
    ranked.sort()

    # Simulate the best predictions, limited by count
    evaluations = []
    for _, w, l, predicted in ranked[:maxfev]:
        sizing = candidate(w, l)
        with tempfile.TemporaryDirectory(prefix="sizing-") as work:
            netlist = netlist_for(sizing, work)
            figures = operating_point(netlist)
            figures["settle"] = startup_time(netlist)
        figures.update(w=w, l=l, predicted=predicted, cost=cost(figures))
        evaluations.append(figures)
        log(f"eval {len(evaluations)}: W={w} L={l} eq7 {predicted * 1e9:.2f} nA, ngspice {figures['iout'] * 1e9:.2f} nA,"
            f" settle {figures['settle'] * 1e3:.3f} ms, branch {figures['branch'] * 1e12:.2f} pA, cost {figures['cost']:.4f}")
    best = min(evaluations, key=lambda e: e["cost"])
    best["extremes"] = extremes(candidate(best["w"], best["l"]))
    return candidate(best["w"], best["l"]), best, evaluations, refused


def commit_id():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() or "uncommitted"


def write(sizing, best, evaluations, refused, command):
    stamp = f"{command} (commit {commit_id()}, {datetime.date.today().isoformat()}, {len(evaluations)} evaluations)"
    body = json.dumps({"devices": sizing["devices"], "reference": {
        "iout_tt_27_nA": round(best["iout"] * 1e9, 3),
        "idd_tt_27_nA": round(best["idd"] * 1e9, 3),
        "startup_branch_tt_27_pA": round(best["branch"] * 1e12, 3),
        "settle_ss_m40_ms": round(best["settle"] * 1e3, 4),
        "eq7_tt_27_nA": round(best["predicted"] * 1e9, 3)}}, indent=1)
    SIZING.write_text('{"generated_by": "' + stamp + '",\n' + body[1:].lstrip("\n") + "\n")

    rows = ["| W (um) | L (um) | eq. 7 (nA) | ngspice (nA) | settle at ss, -40 C (ms) | start-up branch (pA) | cost |",
            "|---|---|---|---|---|---|---|"]
    for e in evaluations:
        rows.append(f"| {e['w']} | {e['l']} | {e['predicted'] * 1e9:.2f} | {e['iout'] * 1e9:.2f} | "
                    f"{e['settle'] * 1e3:.3f} | {e['branch'] * 1e12:.2f} | {e['cost']:.4f} |")
    spread = ["| corner | temperature (C) | vdd (V) | iout (nA) | idd (nA) | start-up branch (pA) |", "|---|---|---|---|---|---|"]
    for corner, temp, vdd, point in best["extremes"]:
        spread.append(f"| {corner} | {temp:g} | {vdd:g} | {point['iout'] * 1e9:.2f} | {point['idd'] * 1e9:.2f} | "
                      f"{point['branch'] * 1e12:.3g} |")
    refusals = "\n".join(f"- nfet_01v8 W {w} um, L {l} um: model stops ngspice at {', '.join(bad)}" for w, l, bad in refused)
    REPORT.write_text(f"""# Sizing report: reference

Generated by `{command}`; do not edit. Run: commit {commit_id()}, {datetime.date.today().isoformat()}.

The segment W and L of the Mn3 and Mn4 stacks are searched, with the segment counts drawn in the schematic
(Mn3 {BASE['Mn3']['segments']}, Mn4 {BASE['Mn4']['segments']}). Candidates are ranked by equation 7 and the best
{len(evaluations)} are simulated on the schematic: the operating point at tt and 27 C, and the start-up bench at ss and
-40 C. The cost is |ln(Iref / 10 nA)|, with penalties for a settling time over 1 ms and a start-up branch over 1 nA.

{chr(10).join(rows)}

Chosen: W {best['w']} um, L {best['l']} um per segment. Its operating point on the schematic over the range:

{chr(10).join(spread)}

Sizes refused because a corner's model fails:

{refusals or '- none'}
""")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hyatherm.sizing.reference")
    parser.add_argument("--maxfev", type=int, default=MAXFEV)
    args = parser.parse_args(argv)
    try:
        sizing, best, evaluations, refused = size(args.maxfev)
        write(sizing, best, evaluations, refused, f"python3 -m hyatherm.sizing.reference --maxfev {args.maxfev}")
    except BuildError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {SIZING.relative_to(ROOT)} and {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
