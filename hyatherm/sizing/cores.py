"""Sizing of the cores and the PTAT rail"""

import argparse
import datetime
import itertools
import json
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hyatherm import BuildError, schematic, sim
from hyatherm.sizing import equations, techparams
from hyatherm.sizing.pelgrom import netlist_for, nodeset
from hyatherm.sizing.reference import commit_id, failing_corners

ROOT = Path(__file__).resolve().parents[2]
BLOCK = ROOT / "blocks/tsense/tsense.sch"
SIZING = ROOT / "blocks/tsense/sizing.json"
REPORT = ROOT / "blocks/tsense/cores-report.md"

TEMPS = tuple(-40.0 + 12.5 * step for step in range(11))
SUPPLIES = (1.6, 1.8, 2.0)
WORKERS = 3

# Limits of the sizing
VDIFF_MIN = 0.050
SLOPE_MIN = 2.0e-3
SATURATION_MIN = 0.100
IDD_LIMIT = 150e-9
HEADROOM_MIN = 0.150

# First-order allowance: corners and mismatch move V_diff by tens of mV
VDIFF_ALLOWANCE = 0.100

# Topology constants: mirror ratios, and the reference units that the copies scale
N = 8
K = 4
PMOS_UNIT = {"w": 6.0, "l": 20.0, "segments": 2, "cascode_w": 20.0, "cascode_l": 1.0}
NMOS_UNIT = {"w": 4.0, "l": 20.0, "cascode_w": 10.0, "cascode_l": 2.0}
OFF_DEVICE = {"w": 1.0, "l": 1.0}
TAIL = {"w": 1.0, "l": 8.0}

# Rail stacks, their counts drawn in the schematic and chosen by blocks/tsense/study/rail.py
HVT_SEGMENT = {"w": 0.55, "l": 8.0, "segments": 4}
NATIVE_SEGMENT = {"w": 10.0, "l": 0.5, "segments": 16}

# Searched knobs
KNOBS = {
    "alpha": (0.25, 0.5),
    "beta": (0.125, 0.25),
    "nb": (4.0, 8.0),
    "nd": (2.0, 4.0),
    "pb": (4.0, 8.0),
    "pd": (2.0, 4.0, 8.0),
    "pc": (0.5, 0.75, 1.0),
}
DIODE_L = 4.0

# Hand sizing of the first schematic runs, which calibrates the equations. Its Mpc was W 1 um, whose model fails
# at ss in the kit's compatibility mode, so the calibration takes the next width.
START = {"alpha": 0.25, "beta": 0.125, "nb": 8.0, "nd": 4.0, "pb": 8.0, "pd": 4.0, "pc": 0.75}

# Devices whose gate voltages the equations use
MODELLED = ("Mnb", "Mnc", "Mnd", "Mpb", "Mpc", "Mpd")


def log(message):
    print(f"cores: {message}", flush=True)


# Devices of one choice

def devices(choice, n=N, k=K):
    """The cores part of sizing.json for one choice of the knobs, widths on a 10 nm grid."""
    def fet(model, w, l, **extra):
        return {"model": model, **({"segments": extra["segments"]} if "segments" in extra else {}),
                "w": round(float(w), 2), "l": float(l), **({"mult": extra["mult"]} if "mult" in extra else {})}

    p_width = PMOS_UNIT["w"] * choice["alpha"]
    p_cascode = PMOS_UNIT["cascode_w"] * choice["alpha"]
    n_width = NMOS_UNIT["w"] * choice["beta"]
    n_cascode = NMOS_UNIT["cascode_w"] * choice["beta"]
    return {
        "Mp4": fet("pfet_01v8", p_width, PMOS_UNIT["l"], segments=PMOS_UNIT["segments"]),
        "Mp4c": fet("pfet_01v8", p_cascode, PMOS_UNIT["cascode_l"]),
        "Mp5": fet("pfet_01v8", p_width, PMOS_UNIT["l"], segments=PMOS_UNIT["segments"], mult=n),
        "Mp5c": fet("pfet_01v8", p_cascode, PMOS_UNIT["cascode_l"], mult=n),
        "Mna": fet("nfet_01v8", OFF_DEVICE["w"], OFF_DEVICE["l"]),
        "Mnb": fet("nfet_01v8", choice["nb"], DIODE_L),
        "Mnc": fet("nfet_01v8", choice.get("nc", TAIL["w"]), TAIL["l"]),
        "Mnd": fet("nfet_01v8", choice["nd"], DIODE_L),
        "Mn5": fet("nfet_01v8", n_width, NMOS_UNIT["l"]),
        "Mn5c": fet("nfet_01v8", n_cascode, NMOS_UNIT["cascode_l"]),
        "Mn6": fet("nfet_01v8", n_width, NMOS_UNIT["l"], mult=k),
        "Mn6c": fet("nfet_01v8", n_cascode, NMOS_UNIT["cascode_l"], mult=k),
        "Mpa": fet("pfet_01v8", OFF_DEVICE["w"], OFF_DEVICE["l"]),
        "Mpb": fet("pfet_01v8", choice["pb"], DIODE_L),
        "Mpc": fet("pfet_01v8", choice.get("pc", TAIL["w"]), TAIL["l"]),
        "Mpd": fet("pfet_01v8", choice["pd"], DIODE_L),
        "Mpr": fet("pfet_01v8", PMOS_UNIT["w"], PMOS_UNIT["l"], segments=PMOS_UNIT["segments"]),
        "Mprc": fet("pfet_01v8", PMOS_UNIT["cascode_w"], PMOS_UNIT["cascode_l"]),
        "Mhv": fet("pfet_01v8_hvt", HVT_SEGMENT["w"], HVT_SEGMENT["l"], segments=HVT_SEGMENT["segments"]),
        "Mnat": fet("nfet_03v3_nvt", NATIVE_SEGMENT["w"], NATIVE_SEGMENT["l"], segments=NATIVE_SEGMENT["segments"]),
    }


def choices():
    return [dict(zip(KNOBS, values)) for values in itertools.product(*KNOBS.values())]


def sizes_used():
    """Every (model, W, L) that some choice draws."""
    found = set()
    for choice in choices():
        for device in devices(choice).values():
            found.add((device["model"], device["w"], device["l"]))
    return sorted(found)


def refused_sizes(kit="sky130A"):
    """Every size that the search may draw and whose model stops ngspice at some corner, with those corners."""
    refused = {}
    for model, w, l in sizes_used():
        if bad := failing_corners(model, w, l, kit):
            refused[(model, w, l)] = bad
    return refused


def allowed_choices(refused):
    """The choices that draw no refused size; stop only where none is left."""
    allowed = [choice for choice in choices()
               if not any((device["model"], device["w"], device["l"]) in refused for device in devices(choice).values())]
    if not allowed:
        raise BuildError("every choice draws a size whose model fails: " + "; ".join(
            f"{model} W={w:g} L={l:g} at {', '.join(bad)}" for (model, w, l), bad in refused.items()))
    return allowed


# First-order model

def aspect(device):
    return equations.aspect(device["w"], device["l"], device.get("segments", 1))


def params(device, corner, temp):
    """Technology parameters of one device's segment at a corner and temperature."""
    point = techparams.table(device["model"], device["w"], device["l"], corners=(corner,), temps=(temp,))
    return point[corner][techparams.temp_key(temp)]


def gate_voltage(device, current, corner, temp):
    point = params(device, corner, temp)
    return float(equations.vgs_saturated(current, point["vth"], point["eta"], point["mucox"], aspect(device), temp))


def predict(choice, reference, corner, offsets=None):
    """V_N, V_P, the rail, the saturation margins and the supply current over temperature, by equations 13 to 18.

    offsets, where given, add ngspice's difference from the equations at one sizing (calibration()).
    """
    sized = devices(choice)
    rows = []
    for index, temp in enumerate(TEMPS):
        iref = reference[corner][temp]["iout"]
        ratios = reference[corner][temp]["ratios"]
        i1, i2 = equations.core_currents(iref, ratios[("alpha", choice["alpha"])], ratios[("beta", choice["beta"])])

        # CTAT core: equation 15 with each device's own equation 13
        vgs_c = gate_voltage(sized["Mnc"], (N + 1) * i1, corner, temp)
        vgs_b = gate_voltage(sized["Mnb"], i1, corner, temp)
        vgs_d = gate_voltage(sized["Mnd"], N * i1, corner, temp)
        vn = vgs_c + vgs_d - vgs_b

        # Rail: read from ngspice, because equation 13 does not hold for the short native segments
        rail = reference[corner][temp]["rails"][choice["beta"]]

        # PTAT core, the dual of the CTAT core under the rail
        vsg_c = gate_voltage(sized["Mpc"], (K + 1) * i2, corner, temp)
        vsg_b = gate_voltage(sized["Mpb"], i2, corner, temp)
        vsg_d = gate_voltage(sized["Mpd"], K * i2, corner, temp)
        vp = rail - (vsg_c + vsg_d - vsg_b)

        idd = reference[corner][temp]["idd"] + (N + 1) * i1 + (K + 1) * i2 + iref
        row = {"temp": temp, "vn": vn, "vp": vp, "rail": rail, "mnc": vgs_c - vgs_b, "mpc": vsg_c - vsg_b, "idd": idd}
        for key, values in (offsets or {}).items():
            row[key] += float(values[index])
        rows.append(row)
    return rows


CALIBRATED = ("vn", "vp", "mnc", "mpc")


def calibration(base, reference, kit="sky130A"):
    """ngspice less the equations at each temperature, for the starting choice at tt and 1.8 V.

    The equations leave out body effect and read Vth from a square-law fit, so V_P and the tails' drain voltages
    come out tens of mV off; one ngspice run of the start corrects every choice by the same amounts.
    """
    sizing = dict(base, cores={"ratios": {"N": N, "K": K}, "devices": devices(START)})
    with tempfile.TemporaryDirectory(prefix="cores-") as work:
        run = check_run(netlists(sizing, work), "tt", 1.8, kit)
    rows = predict(START, reference, "tt")
    return {key: np.asarray(run[key]) - np.array([row[key] for row in rows]) for key in CALIBRATED}


def terms(rows):
    """Normalised distance of a prediction from each limit, least first; negative where a limit is broken."""
    vdiff = np.array([row["vp"] - row["vn"] for row in rows])
    temps = np.array([row["temp"] for row in rows])
    slope = np.polyfit(temps, vdiff, 1)[0]
    one_sign = vdiff.max() < 0 or vdiff.min() > 0
    found = [
        (np.abs(vdiff).min() - VDIFF_MIN - VDIFF_ALLOWANCE) / VDIFF_MIN if one_sign else -1.0,
        (slope - SLOPE_MIN) / SLOPE_MIN,
        (min(row["mnc"] for row in rows) - SATURATION_MIN) / SATURATION_MIN,
        (min(row["mpc"] for row in rows) - SATURATION_MIN) / SATURATION_MIN,
        (min(row["vp"] for row in rows) - SATURATION_MIN) / SATURATION_MIN,
        (min(SUPPLIES) - max(row["rail"] for row in rows) - HEADROOM_MIN) / HEADROOM_MIN,
    ]
    return sorted(float(term) for term in found), float(slope)


def slack(rows):
    """Least normalised distance of a prediction from its limits, and the predicted slope."""
    found, slope = terms(rows)
    return found[0], slope


# ngspice checks

REFERENCE_SWEEP = """.control
set num_threads=1
dc temp -40 85 12.5
let idd = -i(vs)
let iout = -i(vo)
wrdata reference.txt idd iout {copies}
.endc
"""

# Copies of the reference's units at the core's drain voltages, to read alpha and beta
P_DRAIN = 0.6
N_DRAIN = 0.4


def pmos_unit(tag, drain, gate, scale):
    """A copy of the reference's PMOS self-cascode unit from vddc, its widths scaled."""
    lines = []
    for segment in range(1, PMOS_UNIT["segments"] + 1):
        top = "vddc" if segment == 1 else f"{tag}_{segment - 1}"
        lines.append(f"X{tag}_{segment} {tag}_{segment} {gate} {top} vddc sky130_fd_pr__pfet_01v8 "
                     f"W={PMOS_UNIT['w'] * scale:g} L={PMOS_UNIT['l']:g}")
    lines.append(f"X{tag}c {drain} {gate} {tag}_{PMOS_UNIT['segments']} vddc sky130_fd_pr__pfet_01v8 "
                 f"W={PMOS_UNIT['cascode_w'] * scale:g} L={PMOS_UNIT['cascode_l']:g}")
    return lines


def copy_units(alphas=KNOBS["alpha"], betas=KNOBS["beta"]):
    """A PMOS and an NMOS copy for every width scale given, by default every one that the search may draw."""
    # Feed the copies from a supply of their own, so that vdd's current is the reference's alone
    lines, names = ["Vc vddc 0 1.8"], []
    for scale in alphas:
        tag = f"p{len(names)}"
        lines.append(f"V{tag} {tag} 0 {P_DRAIN}")
        lines += pmos_unit(tag, tag, "vpg", scale)
        names.append(("alpha", scale, f"i(v{tag})"))
    for scale in betas:
        tag = f"n{len(names)}"
        lines.append(f"V{tag} {tag} 0 {N_DRAIN}")
        lines.append(f"X{tag}u {tag}m vng 0 0 sky130_fd_pr__nfet_01v8 W={NMOS_UNIT['w'] * scale:g} L={NMOS_UNIT['l']:g}")
        lines.append(f"X{tag}c {tag} vng {tag}m 0 sky130_fd_pr__nfet_01v8 "
                     f"W={NMOS_UNIT['cascode_w'] * scale:g} L={NMOS_UNIT['cascode_l']:g}")
        names.append(("beta", scale, f"-i(v{tag})"))

    # Rail replicas, each loaded by the PTAT core's (K + 1) sinks
    for scale in betas:
        tag = f"r{len(names)}"
        lines += pmos_unit(tag + "p", f"{tag}g", "vpg", 1.0)
        for segment in range(1, HVT_SEGMENT["segments"] + 1):
            top = f"{tag}g" if segment == 1 else f"{tag}h{segment - 1}"
            bottom = "0" if segment == HVT_SEGMENT["segments"] else f"{tag}h{segment}"
            lines.append(f"X{tag}h_{segment} {bottom} 0 {top} {tag}g sky130_fd_pr__pfet_01v8_hvt "
                         f"W={HVT_SEGMENT['w']:g} L={HVT_SEGMENT['l']:g}")
        for segment in range(1, NATIVE_SEGMENT["segments"] + 1):
            top = "vddc" if segment == 1 else f"{tag}n{segment - 1}"
            bottom = f"{tag}" if segment == NATIVE_SEGMENT["segments"] else f"{tag}n{segment}"
            lines.append(f"X{tag}n_{segment} {top} {tag}g {bottom} 0 sky130_fd_pr__nfet_03v3_nvt "
                         f"W={NATIVE_SEGMENT['w']:g} L={NATIVE_SEGMENT['l']:g}")
        lines.append(f"X{tag}u {tag}m vng 0 0 sky130_fd_pr__nfet_01v8 W={NMOS_UNIT['w'] * scale:g} L={NMOS_UNIT['l']:g} "
                     f"m={K + 1}")
        lines.append(f"X{tag}c {tag} vng {tag}m 0 sky130_fd_pr__nfet_01v8 W={NMOS_UNIT['cascode_w'] * scale:g} "
                     f"L={NMOS_UNIT['cascode_l']:g} m={K + 1}")
        names.append(("rail", scale, f"v({tag})"))
    return "\n".join(lines) + "\n", names


def reference_sweep(netlist, corner, kit="sky130A", alphas=KNOBS["alpha"], betas=KNOBS["beta"]):
    """Supply current, copy, core-copy ratios and loaded rails of the reference over temperature, from ngspice."""
    units, names = copy_units(alphas, betas)
    vectors = " ".join(f"c{number}" for number in range(len(names)))
    lets = "".join(f"let c{number} = {probe}\n" for number, (_, _, probe) in enumerate(names))
    sweep = REFERENCE_SWEEP.replace("wrdata", lets + "wrdata").format(copies=vectors)
    deck = (f"* tsense_ref over temperature\n{sim.header(corner, 27, kit)}.include {netlist}\n"
            + "Vs vdd 0 1.8\nVo iout 0 0.9\nxdut vdd 0 iout vpg vng tsense_ref\n" + units + nodeset("xdut", 1.8)
            + sweep + ".end\n")
    folder = sim.run_control(deck, base="build/sim/cores", name="reference")
    data = np.loadtxt(folder / "reference.txt")
    table = {}
    for row in data:
        temp, idd, iout = float(row[0]), float(row[1]), float(row[3])
        values = {(kind, scale): float(row[5 + 2 * number]) for number, (kind, scale, _) in enumerate(names)}
        ratios = {key: value / iout for key, value in values.items() if key[0] != "rail"}
        rails = {scale: value for (kind, scale), value in values.items() if kind == "rail"}
        table[temp] = {"idd": idd, "iout": iout, "ratios": ratios, "rails": rails}
    return table


CHECK_SWEEP = """.control
set num_threads=1
dc temp -40 85 12.5
let idd = -i(vs)
let iout = -i(vo)
wrdata check.txt v(vp) v(vn) idd iout v(xdut.midn) v(xdut.rail) v(xdut.midp) v(xdut.xp) v(xdut.xn) v(xdut.rg)
.endc
"""


def check_deck(netlist, corner, vdd, kit="sky130A"):
    return (f"* tsense cores check\n{sim.header(corner, 27, kit)}.include {netlist}\n"
            + f"Vs vdd 0 {vdd:g}\nVo iout 0 0.9\nxdut vdd 0 vp vn iout tsense\n" + nodeset("xdut.xref", vdd, "xdut.vpg", "xdut.vng")
            + CHECK_SWEEP + ".end\n")


def margins(data, vdd):
    """Drain-source voltage of every unit that must saturate, least over the sweep."""
    vp, vn, midn, rail, midp, xp, xn, gate = (data[:, column] for column in (1, 3, 9, 11, 13, 15, 17, 19))
    return {
        "Mnc": midn.min(), "Mpc": (rail - midp).min(), "Mn5": xp.min(), "Mn6": vp.min(),
        "Mp4": (vdd - xn).min(), "Mp5": (vdd - vn).min(), "Mpr": (vdd - gate).min(), "Mnat": (vdd - rail).min(),
    }


def check_run(netlist, corner, vdd, kit="sky130A"):
    folder = sim.run_control(check_deck(netlist, corner, vdd, kit), base="build/sim/cores", name="check")
    data = np.loadtxt(folder / "check.txt")
    temps, vdiff = data[:, 0], data[:, 1] - data[:, 3]
    fit = np.polyfit(temps, vdiff, 1)
    deviation = np.abs(vdiff - np.polyval(fit, temps)).max()
    return {"corner": corner, "vdd": vdd, "vdiff": vdiff, "slope": float(fit[0]),
            "lin_err": float(deviation / abs(fit[0])) if fit[0] else float("inf"),
            "idd": data[:, 5], "iout": data[:, 7], "rail": data[:, 11], "margins": margins(data, vdd),
            "vp": data[:, 1], "vn": data[:, 3], "mnc": data[:, 9], "mpc": data[:, 11] - data[:, 13]}


def netlists(sizing, work):
    """Stamp the block's schematic with one sizing's cores and netlist it; return the netlist.

    xschem reads the reference through its symbol, so the reference keeps its committed sizes.
    """
    stamped = Path(work) / BLOCK.name
    stamped.write_text(schematic.stamp_text(BLOCK.read_text(), schematic.section(sizing, "cores")))
    return schematic.netlist(stamped, work)


def verdict(runs):
    """Every limit of the sizing over the runs; a list of the broken ones."""
    broken = []
    vdiff = np.concatenate([run["vdiff"] for run in runs])
    if not (vdiff.max() < 0 or vdiff.min() > 0):
        broken.append("V_diff changes sign")
    elif np.abs(vdiff).min() < VDIFF_MIN:
        broken.append(f"|V_diff| {np.abs(vdiff).min() * 1e3:.0f} mV")
    for run in runs:
        where = f"{run['corner']} {run['vdd']:g} V"
        if run["slope"] < SLOPE_MIN:
            broken.append(f"slope {run['slope'] * 1e3:.2f} mV/C at {where}")
        for name, value in run["margins"].items():
            if value < SATURATION_MIN:
                broken.append(f"{name} Vds {value * 1e3:.0f} mV at {where}")
    typical = next(run for run in runs if run["corner"] == "tt" and run["vdd"] == 1.8)
    idd_27 = float(np.interp(27.0, TEMPS, typical["idd"]))
    if idd_27 > IDD_LIMIT:
        broken.append(f"supply current {idd_27 * 1e9:.0f} nA at tt, 27 C")
    return broken


def check(sizing, kit="sky130A", workers=WORKERS):
    """ngspice runs of one sizing at every corner and supply over -40 to 85 C."""
    with tempfile.TemporaryDirectory(prefix="cores-") as work:
        netlist = netlists(sizing, work)
        jobs = [(corner, vdd) for corner in sim.CORNERS for vdd in SUPPLIES]
        with ThreadPoolExecutor(max_workers=workers) as pool:
            runs = list(pool.map(lambda job: check_run(netlist, *job, kit), jobs))
    return runs


# Search

def size(kit="sky130A", workers=WORKERS, tries=12, base=None):
    """The equations' choice of the cores, the reference's sweeps, the choices checked and the sizes refused.

    Only the reference's part of base is read, so the result never depends on a cores part written before.
    """
    base = {key: value for key, value in (base or schematic.load_sizing(SIZING)).items() if key != "cores"}

    # Refuse each size whose model fails at some corner, and every choice that draws one (DR-11)
    refused = refused_sizes(kit)
    allowed = allowed_choices(refused)
    for (model, w, l), bad in refused.items():
        log(f"refused {model} W={w:g} L={l:g}: model fails at {', '.join(bad)}")
    log(f"{len(allowed)} of {len(choices())} choices draw no refused size")

    # Reference current and supply current at every corner, from ngspice
    log("reference alone over temperature at every corner")
    with tempfile.TemporaryDirectory(prefix="cores-") as work:
        netlist = netlist_for(base, work)
        with ThreadPoolExecutor(max_workers=workers) as pool:
            reference = dict(zip(sim.CORNERS, pool.map(lambda corner: reference_sweep(netlist, corner, kit),
                                                       sim.CORNERS)))

    # Rank every choice by the equations at every corner
    modelled = sorted({(device["model"], device["w"], device["l"]) for choice in allowed
                       for name, device in devices(choice).items() if name in MODELLED})
    log(f"technology parameters of {len(modelled)} sizes")
    for model, w, l in modelled:
        techparams.table(model, w, l, corners=sim.CORNERS, temps=TEMPS, kit=kit, workers=workers)
    offsets = calibration(base, reference, kit)
    log("equations calibrated at the start, tt, 1.8 V: " + ", ".join(
        f"{key} {np.mean(values) * 1e3:+.0f} mV" for key, values in offsets.items()))

    # Rank by the least term, then the next least (leximin), each the worst over the corners
    ranked = []
    for choice in allowed:
        per_corner = [terms(predict(choice, reference, corner, offsets))[0] for corner in sim.CORNERS]
        worst = [min(values) for values in zip(*per_corner)]
        ranked.append((worst, choice))
    ranked.sort(key=lambda item: [-value for value in item[0]])
    ranked = [(worst[0], choice) for worst, choice in ranked]
    log(f"{len(ranked)} choices ranked by the equations; best slack {ranked[0][0]:.2f}, worst {ranked[-1][0]:.2f}")

    # Check the best choices with ngspice until one holds every limit
    tried = []
    for score, choice in ranked[:tries]:
        sizing = dict(base, cores={"ratios": {"N": N, "K": K}, "devices": devices(choice)})
        runs = check(sizing, kit, workers)
        broken = verdict(runs)
        tried.append((score, choice, broken, runs))
        log(f"choice {len(tried)} ({', '.join(f'{k} {v:g}' for k, v in choice.items())}; slack {score:.2f}): " + ("holds every limit" if not broken else "; ".join(broken[:3])))
        if not broken:
            return choice, reference, tried, refused
    raise BuildError(f"none of the {tries} best choices holds every limit")


def corner_table(runs, digits=2):
    """One row per corner and supply: V_diff at the ends, slope, lin_err, the least Vds and the largest idd."""
    lines = ["| corner | supply (V) | V_diff -40 / 85 C (mV) | slope (mV/C) | lin_err (C) | least Vds (mV) | idd max (nA) |",
             "|---|---|---|---|---|---|---|"]
    for run in runs:
        name, least = min(run["margins"].items(), key=lambda item: item[1])
        lines.append(f"| {run['corner']} | {run['vdd']:g} | {run['vdiff'][0] * 1e3:.0f} / {run['vdiff'][-1] * 1e3:.0f} | "
                     f"{run['slope'] * 1e3:.{digits}f} | {run['lin_err']:.{digits}f} | {least * 1e3:.0f} ({name}) | "
                     f"{run['idd'].max() * 1e9:.0f} |")
    return lines


def write(choice, reference, tried, refused, command):
    today = datetime.date.today().isoformat()
    stamp = f"{command} (commit {commit_id()}, {today}, {len(tried)} choices checked by ngspice)"
    measured = reference["tt"][22.5]["ratios"]
    runs = tried[-1][3]
    typical = next(run for run in runs if run["corner"] == "tt" and run["vdd"] == 1.8)

    # Sizing file, the reference's part kept as it is
    data = json.loads(SIZING.read_text())
    reference_stamp = data.pop("generated_by").split("; the cores by ")[0]
    ratios = {"N": N, "K": K, "alpha_width": choice["alpha"], "beta_width": choice["beta"],
              "alpha_tt": round(measured[("alpha", choice["alpha"])], 4),
              "beta_tt": round(measured[("beta", choice["beta"])], 4)}
    data["cores"] = {"generated_by": stamp, "ratios": ratios, "devices": devices(choice)}
    body = json.dumps(data, indent=1)
    SIZING.write_text('{"generated_by": "' + reference_stamp + "; the cores by " + stamp + '",\n'
                      + body[1:].lstrip("\n") + "\n")

    # Report
    lines = ["# Sizing of the cores", "",
             f"Written by `{command}` at commit {commit_id()} on {today}. The reference's sizes are kept as "
             "they are. Every size was run at all five corners first. The equations were calibrated by one ngspice "
             "run of the starting choice at tt and 1.8 V, and the choices were checked with ngspice best first.", "",
             "## Choice", "", "| knob | value |", "|---|---|"]
    lines += [f"| {name} | {value:g} |" for name, value in choice.items()]
    lines += ["", f"The copies carry alpha = {ratios['alpha_tt']:.3f} and beta = {ratios['beta_tt']:.3f} of the "
              "reference current at tt and 22.5 C, read from ngspice, because width-scaled copies do not follow "
              "their width ratio."]
    lines += ["", "## Equations against ngspice at tt, 1.8 V", "",
              "| temp (C) | V_N eq (mV) | V_P eq (mV) | rail eq (mV) | V_diff eq (mV) | V_diff ngspice (mV) |",
              "|---|---|---|---|---|---|"]
    for row, simulated in zip(predict(choice, reference, "tt"), typical["vdiff"]):
        lines.append(f"| {row['temp']:g} | {row['vn'] * 1e3:.0f} | {row['vp'] * 1e3:.0f} | {row['rail'] * 1e3:.0f} | "
                     f"{(row['vp'] - row['vn']) * 1e3:.0f} | {simulated * 1e3:.0f} |")
    lines += ["", "## ngspice checks over -40 to 85 C", ""] + corner_table(runs)
    lines += ["", "## Sizes refused", "", "A choice that draws one of these sizes is not ranked, because the kit's "
              "model for it stops ngspice at the corners named.", ""]
    lines += [f"- {model} W {w:g} um, L {l:g} um: {', '.join(bad)}" for (model, w, l), bad in refused.items()] or ["- none"]
    lines += ["", "## Choices checked", "", "| slack | choice | broken limits |", "|---|---|---|"]
    for score, tried_choice, broken, _ in tried:
        lines.append(f"| {score:.2f} | {', '.join(f'{k} {v:g}' for k, v in tried_choice.items())} | "
                     f"{'; '.join(broken) if broken else 'none'} |")
    REPORT.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hyatherm.sizing.cores")
    parser.add_argument("--tries", type=int, default=12, help="choices checked with ngspice, best first")
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    command = "python3 -m hyatherm.sizing.cores" + (f" --tries {args.tries}" if args.tries != 12 else "")
    try:
        choice, reference, tried, refused = size(workers=args.workers, tries=args.tries)
    except BuildError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write(choice, reference, tried, refused, command)
    log(f"wrote {SIZING.relative_to(ROOT)} and {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
