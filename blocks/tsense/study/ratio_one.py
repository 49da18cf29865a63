"""Mirror ratio K cut to one"""

import argparse
import copy
import datetime
import re
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# Let the script run from a checkout that is not installed
ROOT = Path(__file__).resolve().parents[3]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from hyatherm import BuildError, schematic
from hyatherm.benches.settle import BenchDataError
from hyatherm.benches.tempsweep import fit_line, least_magnitude, linearity_error, read_transfer
from hyatherm.sizing import cores, equations, techparams
from hyatherm.sizing.reference import commit_id

CORNER = "tt"
SUPPLY = 1.8
MIDDLE = 27.0
TEMPS = np.array(cores.TEMPS)
CUT = 1
MIRROR = ("Mn6", "Mn6c")

# Rows judged, with the file that holds each limit
ROWS = {"tf_err": "signoff/tsense.limits.toml", "lin_err": "signoff/tsense.limits.toml",
        "slope_min": "signoff/tsense.limits.toml", "vdiff_margin": "signoff/tsense.toml"}


def log(message):
    print(f"ratio_one: {message}", flush=True)


def ratio_one(sizing):
    """A copy of the sizing with K = 1: ratios.K and the mult of Mn6 and Mn6c, nothing else."""
    part = schematic.section(sizing, "cores")
    if "K" not in part.get("ratios", {}):
        raise BuildError("sizing's cores part has no ratio K")
    if missing := [name for name in MIRROR if name not in part["devices"]]:
        raise BuildError(f"sizing's cores part has no {', '.join(missing)}")
    cut = copy.deepcopy(sizing)
    cut["cores"]["ratios"]["K"] = CUT
    for name in MIRROR:
        cut["cores"]["devices"][name]["mult"] = CUT
    return cut


def transfer_error(temps, vdiff, line):
    """Largest error in C of a curve read through another curve's line (slope, intercept)."""
    slope, intercept = line
    shift = np.asarray(vdiff, dtype=float) - (slope * np.asarray(temps, dtype=float) + intercept)
    return float(np.abs(shift).max() / abs(slope))


def limits():
    """Limit of every judged row, read from the sign-off files."""
    found = {}
    for name, path in ROWS.items():
        specs = tomllib.loads((ROOT / path).read_text()).get("spec", [])
        row = next((spec for spec in specs if spec.get("name") == name), None)
        if row is None or ("min" not in row and "max" not in row):
            raise BuildError(f"{path}: no limit for row {name}")
        found[name] = ("min", row["min"]) if "min" in row else ("max", row["max"])
    return found


def drawn_mult(netlist_text, name):
    joined = re.sub(r"\n\+", " ", netlist_text)
    found = re.search(rf"^X{name} .* m=(\d+)\s*$", joined, re.M)
    if not found:
        raise BuildError(f"netlist has no X{name} with a multiplier")
    return int(found.group(1))


def sweep(sizing):
    """One tt, 1.8 V temperature sweep of the block with this sizing's cores; every figure from that run."""
    ratio = sizing["cores"]["ratios"]["K"]
    with tempfile.TemporaryDirectory(prefix="study-") as work:
        netlist = cores.netlists(sizing, work)

        # Refuse a netlist whose mirror is not drawn at the ratio asked for
        text = netlist.read_text()
        for name in MIRROR:
            if drawn_mult(text, name) != ratio:
                raise BuildError(f"K = {ratio}: netlist draws X{name} with m={drawn_mult(text, name)}")
        run = cores.check_run(netlist, CORNER, SUPPLY)

    columns = ("vdiff", "vp", "vn", "rail", "mpc", "iout")
    if any(len(run[key]) != len(TEMPS) or not np.all(np.isfinite(run[key])) for key in columns):
        raise BuildError(f"K = {ratio}: the sweep did not cover -40 to 85 C in 12.5 C steps")
    line = fit_line(TEMPS, run["vdiff"])
    return {**run, "ratio": ratio, "line": line, "at_middle": line[0] * MIDDLE + line[1],
            "lin_err": linearity_error(TEMPS, run["vdiff"]), "least": least_magnitude(run["vdiff"])}


def params(device, temps):
    table = techparams.table(device["model"], device["w"], device["l"], corners=(CORNER,), temps=tuple(temps))
    return [table[CORNER][techparams.temp_key(temp)] for temp in temps]


def predictions(sizing, built):
    """Change of V_diff, K = 4 to K = 1, by equation 18 and by its parts, on the sweep's grid."""
    part = sizing["cores"]
    devices, ratios = part["devices"], part["ratios"]
    n, k = ratios["N"], ratios["K"]
    aspects = {key: equations.aspect(devices[name]["w"], devices[name]["l"], devices[name].get("segments", 1))
               for key, name in (("nb", "Mnb"), ("nc", "Mnc"), ("nd", "Mnd"), ("pb", "Mpb"), ("pc", "Mpc"),
                                 ("pd", "Mpd"))}
    tail_n, tail_p = params(devices["Mnc"], TEMPS), params(devices["Mpc"], TEMPS)
    diode_p, follower = params(devices["Mpd"], TEMPS), params(devices["Mnat"], TEMPS)

    # Take I1 and I2 from copies of the reference's units at the core's widths; they cancel in every difference below
    alpha, beta = ratios["alpha_width"], ratios["beta_width"]
    copies = cores.reference_sweep(cores.ROOT / "build/netlist/tsense_ref.spice", CORNER, alphas=(alpha,), betas=(beta,))
    i1 = np.array([copies[temp]["ratios"][("alpha", alpha)] for temp in TEMPS]) * built["iout"]
    i2 = np.array([copies[temp]["ratios"][("beta", beta)] for temp in TEMPS]) * built["iout"]

    def vgs(point, device, current, temp):
        return equations.vgs_saturated(current, point["vth"], point["eta"], point["mucox"],
                                       equations.aspect(device["w"], device["l"], device.get("segments", 1)), temp)

    rows = {"eq18": [], "rail": [], "tail": [], "diode": []}
    for index, temp in enumerate(TEMPS):
        # Equation 18 on the built rail, one pfet's parameters for the whole PTAT core
        before, after = (equations.v_diff(built["rail"][index], tail_n[index], tail_p[index], temp, n, ratio,
                                          i1[index], i2[index], aspects) for ratio in (k, CUT))
        rows["eq18"].append(after - before)

        # Rail, outside equation 18: the native follower carries (K + 1) I2
        rows["rail"].append(vgs(follower[index], devices["Mnat"], (k + 1) * i2[index], temp)
                            - vgs(follower[index], devices["Mnat"], (CUT + 1) * i2[index], temp))

        # Equations 13 and 14 with each device's own eta: Mpc at (K + 1) I2, Mpd at K I2
        rows["tail"].append(vgs(tail_p[index], devices["Mpc"], (k + 1) * i2[index], temp)
                            - vgs(tail_p[index], devices["Mpc"], (CUT + 1) * i2[index], temp))
        rows["diode"].append(vgs(diode_p[index], devices["Mpd"], k * i2[index], temp)
                             - vgs(diode_p[index], devices["Mpd"], CUT * i2[index], temp))

    # Paper's hand figure at 27 C
    eta = params(devices["Mpc"], (MIDDLE,))[0]["eta"]
    hand = eta * equations.thermal_voltage(MIDDLE) * np.log(k * (k + 1) / (CUT * (CUT + 1)))
    return {key: np.array(values) for key, values in rows.items()}, eta, float(hand)


def broken(value, rule):
    kind, limit = rule
    return value > limit if kind == "max" else value < limit


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 blocks/tsense/study/ratio_one.py")
    parser.add_argument("sizing", nargs="?", default="blocks/tsense/sizing.json")
    args = parser.parse_args(argv)
    command = "python3 blocks/tsense/study/ratio_one.py"
    if args.sizing != parser.get_default("sizing"):
        command += f" {args.sizing}"

    try:
        rules = limits()
        sizing = schematic.load_sizing(args.sizing)
        cut = ratio_one(sizing)
        built_ratio = sizing["cores"]["ratios"]["K"]
        log(f"{args.sizing}: K = {built_ratio} as built and K = {CUT}, {CORNER}, {SUPPLY:g} V, -40 to 85 C")

        # Technology parameters first, so that the sweeps never share the machine with them
        for name in ("Mnc", "Mpc", "Mpd", "Mnat"):
            device = sizing["cores"]["devices"][name]
            log(f"technology parameters of {name} ({device['model']} W={device['w']:g} L={device['l']:g}) at {CORNER}")
            params(device, tuple(TEMPS) + (MIDDLE,))

        log("two temperature sweeps with ngspice")
        with ThreadPoolExecutor(max_workers=2) as pool:
            built, one = pool.map(sweep, (sizing, cut))
        predicted, eta, hand = predictions(sizing, built)
        published_v0, published_slope = read_transfer()
    except (BuildError, BenchDataError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Simulated figures
    print(f"\nV_diff at {CORNER}, {SUPPLY:g} V; the 27 C value is the fitted line's, because 27 C is not on the grid\n")
    print("| K | V_diff at -40 C (mV) | V_diff at 27 C, fitted (mV) | V_diff at 85 C (mV) | slope (mV/C) | lin_err (C) |")
    print("|---|---|---|---|---|---|")
    for run, label in ((built, f"{built_ratio} (as built)"), (one, f"{CUT}")):
        print(f"| {label} | {run['vdiff'][0] * 1e3:.1f} | {run['at_middle'] * 1e3:.1f} | {run['vdiff'][-1] * 1e3:.1f} "
              f"| {run['line'][0] * 1e3:.3f} | {run['lin_err']:.3f} |")
    change = {key: one["vdiff"][index] - built["vdiff"][index] for key, index in (("cold", 0), ("hot", -1))}
    middle_change = one["at_middle"] - built["at_middle"]
    slope_change = one["line"][0] - built["line"][0]
    print(f"| change, {CUT} less {built_ratio} | {change['cold'] * 1e3:+.1f} | {middle_change * 1e3:+.1f} | "
          f"{change['hot'] * 1e3:+.1f} | {slope_change * 1e3:+.3f} | {one['lin_err'] - built['lin_err']:+.3f} |",
          flush=True)

    # Equations against the simulated change
    fits = {key: fit_line(TEMPS, values) for key, values in predicted.items()}
    fits["both"] = fit_line(TEMPS, predicted["eq18"] + predicted["rail"])
    ratio_text = f"ln({built_ratio * (built_ratio + 1)}/{CUT * (CUT + 1)})"
    print(f"\nChange of V_diff from K = {built_ratio} to K = {CUT} at the same I2 and sizes, {CORNER}\n")
    print("| source | change at 27 C (mV) | change of slope (mV/C) |")
    print("|---|---|---|")
    print(f"| ngspice | {middle_change * 1e3:+.1f} | {slope_change * 1e3:+.3f} |")
    for key, label in (("eq18", "equation 18 on the built rail, Mpc's eta for the PTAT core"),
                       ("both", "equation 18 and the rail's rise by equation 13")):
        slope, intercept = fits[key]
        print(f"| {label} | {(slope * MIDDLE + intercept) * 1e3:+.1f} | {slope * 1e3:+.3f} |")
    print(f"| paper's eta VT {ratio_text}, eta {eta:.3f} (Mpc at {CORNER}, 27 C) | {hand * 1e3:+.1f} | |", flush=True)

    # Parts of the change, V_P = rail - Vsd(Mpc) - Vsg(Mpd)
    def parts(run):
        return {"rail": run["rail"], "tail": run["mpc"], "diode": run["rail"] - run["mpc"] - run["vp"], "vn": run["vn"]}

    simulated = {key: parts(one)[key] - parts(built)[key] for key in parts(built)}
    labels = (("rail", 1, f"rail (equation 13, native at {CUT + 1} I2 in place of {built_ratio + 1} I2)"),
              ("tail", -1, f"Vsd of Mpc, less (equation 13, Mpc at {CUT + 1} I2 in place of {built_ratio + 1} I2)"),
              ("diode", -1, f"Vsg of Mpd, less (equation 13, Mpd at {CUT} I2 in place of {built_ratio} I2)"),
              ("vn", -1, "V_N, less (not moved by K)"))
    print(f"\nParts of the change of V_diff at 27 C, {CORNER}, {SUPPLY:g} V, fitted lines\n")
    print("| part | ngspice (mV) | equations (mV) | ngspice slope (mV/C) | equations slope (mV/C) |")
    print("|---|---|---|---|---|")
    for key, sign, label in labels:
        slope, intercept = fit_line(TEMPS, sign * simulated[key])
        if key == "vn":
            print(f"| {label} | {(slope * MIDDLE + intercept) * 1e3:+.1f} | 0 | {slope * 1e3:+.3f} | 0 |")
            continue
        # Equation 13 gives the fall of each V_gs; the rail rises by the native's fall
        model = fits[key]
        print(f"| {label} | {(slope * MIDDLE + intercept) * 1e3:+.1f} | {(model[0] * MIDDLE + model[1]) * 1e3:+.1f} "
              f"| {slope * 1e3:+.3f} | {model[0] * 1e3:+.3f} |")
    total = predicted["rail"] + predicted["tail"] + predicted["diode"]
    model = fit_line(TEMPS, total)
    print(f"| V_diff | {middle_change * 1e3:+.1f} | {(model[0] * MIDDLE + model[1]) * 1e3:+.1f} | "
          f"{slope_change * 1e3:+.3f} | {model[0] * 1e3:+.3f} |", flush=True)

    # Read both curves through the published transfer function
    published = (published_slope, published_v0 - published_slope * MIDDLE)
    tf_built = transfer_error(TEMPS, built["vdiff"], published)
    tf_one = transfer_error(TEMPS, one["vdiff"], published)
    worst = TEMPS[int(np.argmax(np.abs(one["vdiff"] - np.polyval(published, TEMPS))))]
    figures = {
        "tf_err": ("through the published function", "C", tf_built, tf_one, ".2f"),
        "lin_err": ("own line", "C", built["lin_err"], one["lin_err"], ".3f"),
        "slope_min": ("least squares", "mV/C", built["line"][0] * 1e3, one["line"][0] * 1e3, ".3f"),
        "vdiff_margin": (f"least \\|V_diff\\|, {SUPPLY:g} V only", "mV", built["least"], one["least"], ".1f"),
    }
    print(f"\nRows at {CORNER}, {SUPPLY:g} V against the cut to K = {CUT}\n")
    print(f"| row | reading | limit | K = {built_ratio} | K = {CUT} | catches the cut |")
    print("|---|---|---|---|---|---|")
    for name, (reading, unit, before, after, form) in figures.items():
        kind, limit = rules[name]
        sign = "<=" if kind == "max" else ">="
        caught = "no" if not broken(after, rules[name]) else "fails at both" if broken(before, rules[name]) else "yes"
        print(f"| {name} | {reading} | {sign} {limit:g} {unit} | {before:{form}} | {after:{form}} | {caught} |")
    print(f"\nThe K = {CUT} curve read through the published function is worst at {worst:g} C.")

    print(f"\nrun: `{command}` at commit {commit_id()}, {datetime.date.today().isoformat()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
