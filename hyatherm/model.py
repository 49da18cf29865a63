"""Behavioural model of tsense"""

import argparse
import datetime
import re
import shlex
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from hyatherm import BuildError, kit, sim
from hyatherm.benches.settle import TRANSFER, BenchDataError, read_columns, read_transfer
from hyatherm.benches.transfer import commit_id

# Paths from the project's root, where make runs the generator and the check
NETLIST = Path("build/extracted/tsense.spice")
MODEL = Path("blocks/tsense/tsense.va")
OSDI = Path("build/model/tsense.osdi")
RUNS = Path("build/sim/model")
BENCH = Path("blocks/tsense/benches/op.sp")
COMMAND = "python3 -m hyatherm.model"
CORNER = "tt"
WORKERS = 3

# Grid of the fit
TEMPERATURES = np.linspace(-40.0, 85.0, 11)
SUPPLIES = (1.6, 1.8, 2.0)
FLAT_PINS = np.linspace(0.3, 1.8, 16)
KNEE_PINS = np.linspace(0.02, 0.2, 10)
GRID_TOLERANCE = 1e-6

# Centre of the polynomials, where the model is measured for its output resistances
REFERENCE_TEMP = 27.0
REFERENCE_SUPPLY = 1.8
REFERENCE_PIN = 0.9

# Bounds of the fitted range, at which a smooth limit holds a variable that lies outside
SUPPLY_MIN = 1.6
SUPPLY_MAX = 2.0
PIN_MIN = 0.3
PIN_MAX = 1.8
LIMIT_WIDTH = 1e-3

# Supply under which every output of the model falls to zero, so that a power-up ramp starts from rest
SUPPLY_KNEE = 0.1

# Knee points of the iout pin, taken for the fit only where the ratio to the flat current is well under 1
KNEE_RATIO_MAX = 0.99
KNEE_PASSES = 3

# The iout current reverses below vss as a transistor's would. Its pin voltage is held above -50 mV in the knee,
# rounded over 10 mV, so that the reverse current stays within a few times the copy and cannot overflow.
PIN_FLOOR = 0.05
FLOOR_WIDTH = 0.01

# Current forced into vp and vn for their output resistances, and the temperatures where they are fitted at 1.8 V
FORCED = 0.5e-9
RESISTANCE_TEMPS = (-40.0, 27.0, 85.0)

# Least share of the resistance at 27 C, which holds a resistance far out of the fitted range positive
RESISTANCE_FLOOR = 0.1

# Scale of each variable in the fit, so that every column of the least-squares matrix is of order one
T_SCALE = 62.5
S_SCALE = 0.2
U_SCALE = 0.9

# Terms of every polynomial as exponents of t = T - 27 C, s = V(vdd) - 1.8 V and u = V(iout) - 0.9 V
SURFACE = (
    ("0", 0, 0, 0),
    ("t", 1, 0, 0),
    ("t2", 2, 0, 0),
    ("t3", 3, 0, 0),
    ("t4", 4, 0, 0),
    ("s", 0, 1, 0),
    ("ts", 1, 1, 0),
    ("t2s", 2, 1, 0),
    ("s2", 0, 2, 0),
    ("ts2", 1, 2, 0),
)
PIN_TERMS = (
    ("u", 0, 0, 1),
    ("u2", 0, 0, 2),
    ("u3", 0, 0, 3),
    ("tu", 1, 0, 1),
    ("su", 0, 1, 1),
)
POLYNOMIALS = {
    "vp": SURFACE,
    "vn": SURFACE,
    "idd": SURFACE,
    "iout": SURFACE + PIN_TERMS,
}

# Points of the check with the iout pin held at 0.9 V, as temperature in C and supply in V
CHECK_POINTS = ((-40.0, 1.6), (-40.0, 2.0), (85.0, 1.6), (85.0, 2.0), (5.0, 1.7))
PIN_LOW = 0.4
PIN_HIGH = 1.6

# Limits of the check, on V_diff in C through the published slope and on the rest relative to the extracted block
VDIFF_LIMIT = 0.2
CURRENT_LIMIT = 0.05
RESISTANCE_LIMIT = 0.05

# Name, scale and unit of each figure of the check, and the unit of its error
FIGURES = {
    "vdiff": ("V_diff", 1e3, "mV", "C"),
    "idd": ("idd", 1e9, "nA", "%"),
    "iout": ("iout at 0.9 V", 1e9, "nA", "%"),
    "iout_low": (f"iout at {PIN_LOW:g} V", 1e9, "nA", "%"),
    "iout_high": (f"iout at {PIN_HIGH:g} V", 1e9, "nA", "%"),
    "rp": ("Rp", 1e-6, "MOhm", "%"),
    "rn": ("Rn", 1e-6, "MOhm", "%"),
}
LIMITS = {
    "vdiff": VDIFF_LIMIT,
    "idd": CURRENT_LIMIT,
    "iout": CURRENT_LIMIT,
    "iout_low": CURRENT_LIMIT,
    "iout_high": CURRENT_LIMIT,
    "rp": RESISTANCE_LIMIT,
    "rn": RESISTANCE_LIMIT,
}

BOLTZMANN_OVER_Q = 8.617333262e-5
KELVIN = 273.15
PARAMETER_LINE = re.compile(r"parameter\s+real\s+(\w+)\s*=\s*([^;]*);.*")
PLAIN_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class ModelError(BuildError):
    pass


def log(message):
    print(f"model: {message}", flush=True)


# Model forms, as model_text writes them in Verilog-A

def softplus(x, width):
    x = np.asarray(x, dtype=float)
    return np.maximum(x, 0.0) + width * np.log1p(np.exp(-np.abs(x) / width))


def limit(x, low, high, width=LIMIT_WIDTH):
    """x held smoothly within low and high."""
    x = np.asarray(x, dtype=float)
    return low + softplus(x - low, width) - softplus(x - high, width)


def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (np.asarray(temp, dtype=float) + KELVIN)


def variables(temp, supply, pin, parameters=None):
    """t, s and u of the polynomials."""
    bounds = {**fixed_parameters(), **(parameters or {})}
    t = np.asarray(temp, dtype=float) - REFERENCE_TEMP
    s = limit(supply, bounds["supply_min"], bounds["supply_max"], bounds["limit_width"]) - REFERENCE_SUPPLY
    u = limit(pin, bounds["pin_min"], bounds["pin_max"], bounds["limit_width"]) - REFERENCE_PIN
    return t, s, u


def columns(terms, t, s, u):
    t, s, u = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in (t, s, u)))
    return np.column_stack([t.ravel() ** a * s.ravel() ** b * u.ravel() ** c for _, a, b, c in terms])


def polynomial(parameters, prefix, t, s, u):
    terms = POLYNOMIALS[prefix]
    coefficients = np.array([parameters[f"{prefix}_{name}"] for name, *_ in terms])
    shape = np.broadcast(np.asarray(t), np.asarray(s), np.asarray(u)).shape
    return (columns(terms, t, s, u) @ coefficients).reshape(shape)


def pin_held(parameters, pin):
    """The iout pin voltage held above the floor, equal to it from 0 V up."""
    floor, width = parameters["pin_floor"], parameters["floor_width"]
    return softplus(np.asarray(pin, dtype=float) + floor, width) - softplus(floor, width)


def knee(parameters, temp, pin):
    """Fraction of the flat iout current at a pin voltage, 1 - exp(-V / (iout_knee * Vt)) above the floor."""
    return -np.expm1(-pin_held(parameters, pin) / (parameters["iout_knee"] * thermal_voltage(temp)))


def evaluate(parameters, temp, supply, pin=REFERENCE_PIN):
    """Open-circuit V_P and V_N in V, idd and the iout current in A."""
    t, s, u = variables(temp, supply, pin, parameters)
    on = np.tanh(np.asarray(supply, dtype=float) / parameters["supply_knee"])
    return {
        "vp": on * polynomial(parameters, "vp", t, s, u),
        "vn": on * polynomial(parameters, "vn", t, s, u),
        "idd": on * np.exp(polynomial(parameters, "idd", t, s, u)),
        "iout": on * np.exp(polynomial(parameters, "iout", t, s, u)) * knee(parameters, temp, pin),
    }


def fixed_parameters():
    return {
        "supply_min": SUPPLY_MIN,
        "supply_max": SUPPLY_MAX,
        "pin_min": PIN_MIN,
        "pin_max": PIN_MAX,
        "limit_width": LIMIT_WIDTH,
        "pin_floor": PIN_FLOOR,
        "floor_width": FLOOR_WIDTH,
        "supply_knee": SUPPLY_KNEE,
    }


# Fit

def fit_polynomial(terms, t, s, u, values):
    """Least-squares coefficients of terms in t, s and u, in the units of the variables."""
    scale = np.array([T_SCALE ** a * S_SCALE ** b * U_SCALE ** c for _, a, b, c in terms])
    matrix = columns(terms, np.asarray(t) / T_SCALE, np.asarray(s) / S_SCALE, np.asarray(u) / U_SCALE)
    values = np.asarray(values, dtype=float).ravel()
    if not np.all(np.isfinite(values)):
        raise ModelError("the data to fit holds nan or inf")
    solution, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < len(terms):
        raise ModelError(f"the grid does not fix all {len(terms)} terms (rank {rank})")
    return solution / scale


@dataclass
class Grid:
    """Every point of the fit: temperature in C, supply and iout pin in V, V_P and V_N in V, idd and iout in A."""
    temp: np.ndarray
    supply: np.ndarray
    pin: np.ndarray
    vp: np.ndarray
    vn: np.ndarray
    idd: np.ndarray
    iout: np.ndarray


def fit_knee(parameters, grid, flat_current):
    """iout_knee of 1 - exp(-V(iout) / (iout_knee * Vt)), from the ratio of the current to its flat value."""
    ratio = grid.iout / flat_current
    inside = (grid.pin > 0) & (grid.pin < PIN_MIN) & (ratio > 0) & (ratio < KNEE_RATIO_MAX)
    if inside.sum() < 2:
        raise ModelError(f"{inside.sum()} points of the iout pin under {PIN_MIN:g} V in the knee, too few to fit")
    x = pin_held(parameters, grid.pin[inside]) / thermal_voltage(grid.temp[inside])
    (inverse,), *_ = np.linalg.lstsq(x[:, None], -np.log1p(-ratio[inside]), rcond=None)
    if not inverse > 0:
        raise ModelError("the knee of the iout pin does not rise from zero")
    return float(1.0 / inverse)


def resistance(parameters, name, temp):
    """Output resistance rp or rn in Ohm at a temperature in C."""
    t = np.asarray(temp, dtype=float) - REFERENCE_TEMP
    share = 1.0 + parameters[f"{name}_t"] * t + parameters[f"{name}_t2"] * t * t
    return parameters[name] * np.maximum(share, RESISTANCE_FLOOR)


def fit_resistance(name, measured):
    """R at 27 C and its first- and second-order temperature coefficients relative to it, from R by temperature."""
    if not isinstance(measured, dict):
        measured = {REFERENCE_TEMP: measured}
    temps = np.array(sorted(measured), dtype=float)
    values = np.array([measured[temp] for temp in sorted(measured)], dtype=float)
    if not np.all(values > 0):
        raise ModelError(f"output resistance {name} must be positive, got {', '.join(f'{v:g}' for v in values)} Ohm")
    if REFERENCE_TEMP not in measured:
        raise ModelError(f"output resistance {name} has no value at {REFERENCE_TEMP:g} C")

    # Fit a parabola through up to three temperatures, relative to the value at 27 C
    degree = min(2, len(temps) - 1)
    coefficients = np.polyfit(temps - REFERENCE_TEMP, values, degree)[::-1] if degree else values
    coefficients = list(coefficients) + [0.0] * (3 - len(coefficients))
    base = float(measured[REFERENCE_TEMP])
    return {name: base, f"{name}_t": float(coefficients[1] / base), f"{name}_t2": float(coefficients[2] / base)}


def fit(grid, rp, rn):
    """Model parameters fitted to a grid, with the output resistances measured apart (in Ohm, or by temperature in
    C), and the misfit."""
    parameters = fixed_parameters()
    t, s, u = variables(grid.temp, grid.supply, grid.pin, parameters)

    # Fit the voltages and idd with the iout pin held, where they were sampled
    held = np.abs(grid.pin - REFERENCE_PIN) < GRID_TOLERANCE
    if held.sum() < len(SURFACE):
        raise ModelError(f"{held.sum()} points with the iout pin at {REFERENCE_PIN:g} V, too few to fit")
    if np.any(grid.idd[held] <= 0):
        raise ModelError("idd is not positive at every point, so it has no logarithm")
    for prefix, values in (("vp", grid.vp[held]), ("vn", grid.vn[held]), ("idd", np.log(grid.idd[held]))):
        coefficients = fit_polynomial(SURFACE, t[held], s[held], u[held], values)
        parameters.update({f"{prefix}_{name}": float(value) for (name, *_), value in zip(SURFACE, coefficients)})

    # Fit the flat iout current and the knee in turn, because the knee still takes a little at 0.3 V
    flat = grid.pin >= PIN_MIN - GRID_TOLERANCE
    if np.any(grid.iout[flat] <= 0):
        raise ModelError(f"iout is not positive at every pin voltage from {PIN_MIN:g} V, so the reference is off")
    terms = POLYNOMIALS["iout"]
    fraction = np.ones(flat.sum())
    for _ in range(KNEE_PASSES):
        coefficients = fit_polynomial(terms, t[flat], s[flat], u[flat], np.log(grid.iout[flat] / fraction))
        parameters.update({f"iout_{name}": float(value) for (name, *_), value in zip(terms, coefficients)})
        parameters["iout_knee"] = fit_knee(parameters, grid, np.exp(polynomial(parameters, "iout", t, s, u)))
        fraction = knee(parameters, grid.temp[flat], grid.pin[flat])

    parameters.update(fit_resistance("rp", rp))
    parameters.update(fit_resistance("rn", rn))
    return parameters, residuals(parameters, grid)


def residuals(parameters, grid):
    """Largest misfit of every output over the grid."""
    model = evaluate(parameters, grid.temp, grid.supply, grid.pin)
    held = np.abs(grid.pin - REFERENCE_PIN) < GRID_TOLERANCE
    flat = grid.pin >= PIN_MIN - GRID_TOLERANCE
    inside = (grid.pin < PIN_MIN) & (grid.pin > 0)
    vdiff = (model["vp"] - model["vn"] - grid.vp + grid.vn)[held]
    result = {
        "vp": float(np.abs(model["vp"] - grid.vp)[held].max()),
        "vn": float(np.abs(model["vn"] - grid.vn)[held].max()),
        "vdiff": float(np.abs(vdiff).max()),
        "idd": float(np.abs(model["idd"] / grid.idd - 1)[held].max()),
        "iout": float(np.abs(model["iout"] / grid.iout - 1)[flat].max()),
    }
    if inside.any():
        flat_current = evaluate(parameters, grid.temp[inside], grid.supply[inside], PIN_MIN)["iout"]
        result["knee"] = float((np.abs(model["iout"] - grid.iout)[inside] / flat_current).max())
    return result


# Verilog-A text

POWERS = {"t": ("t", "t2", "t3", "t4"), "s": ("s", "s2"), "u": ("u", "u2", "u3")}
DESCRIPTIONS = {
    "vp": ("V_P", "V"),
    "vn": ("V_N", "V"),
    "idd": ("ln of idd", ""),
    "iout": ("ln of the iout current", ""),
}


def term_text(a, b, c):
    factors = [POWERS[name][power - 1] for name, power in (("t", a), ("s", b), ("u", c)) if power]
    return " * ".join(factors)


def polynomial_text(prefix):
    parts = []
    for name, a, b, c in POLYNOMIALS[prefix]:
        factor = term_text(a, b, c)
        parts.append(f"{prefix}_{name}" + (f" * {factor}" if factor else ""))
    return "\n            + ".join(parts)


def real_text(value, digits=12):
    """A Verilog-A real literal, which needs a point or an exponent."""
    text = f"{value:.{digits}g}"
    return text if any(mark in text for mark in ".en") else f"{text}.0"


def parameter_lines(parameters):
    lines = []
    for prefix, (what, unit) in DESCRIPTIONS.items():
        lines.append(f"// Polynomial of {what}{f' in {unit}' if unit else ''}")
        for name, a, b, c in POLYNOMIALS[prefix]:
            lines.append(f"parameter real {prefix}_{name} = {real_text(parameters[f'{prefix}_{name}'])};")
        lines.append("")
    lines += [
        "// Output resistances of vp and vn in Ohm at 27 C, their temperature coefficients, and the slope factor",
        "// of the iout knee",
        f"parameter real rp = {real_text(parameters['rp'], 6)} from (0:inf);",
        f"parameter real rp_t = {real_text(parameters['rp_t'], 6)};",
        f"parameter real rp_t2 = {real_text(parameters['rp_t2'], 6)};",
        f"parameter real rn = {real_text(parameters['rn'], 6)} from (0:inf);",
        f"parameter real rn_t = {real_text(parameters['rn_t'], 6)};",
        f"parameter real rn_t2 = {real_text(parameters['rn_t2'], 6)};",
        f"parameter real iout_knee = {real_text(parameters['iout_knee'], 6)} from (0:inf);",
        "",
        "// Fitted range of the supply and the iout pin in V, and the width of the limits at its bounds",
        f"parameter real supply_min = {real_text(parameters['supply_min'])};",
        f"parameter real supply_max = {real_text(parameters['supply_max'])};",
        f"parameter real pin_min = {real_text(parameters['pin_min'])};",
        f"parameter real pin_max = {real_text(parameters['pin_max'])};",
        f"parameter real limit_width = {real_text(parameters['limit_width'])} from (0:inf);",
        "",
        "// Least pin voltage of the knee in V and its rounding, which bound the reverse current",
        f"parameter real pin_floor = {real_text(parameters['pin_floor'])} from (0:inf);",
        f"parameter real floor_width = {real_text(parameters['floor_width'])} from (0:inf);",
        "",
        "// Supply in V under which every output falls to zero",
        f"parameter real supply_knee = {real_text(parameters['supply_knee'])} from (0:inf);",
    ]
    return lines


def model_text(parameters, command, run, fitted):
    header = [
        f"// Generated by {command}, do not edit",
        f"// Run at {run}",
        "// Behavioural model of tsense, fitted from -40 C to 85 C at 1.6 V, 1.8 V and 2.0 V,",
        f"// with the iout pin from {KNEE_PINS[0]:g} V to {FLAT_PINS[-1]:g} V. The polynomials take t = T - 27 C,",
        "// s = V(vdd,vss) - 1.8 V and u = V(iout,vss) - 0.9 V, with s and u held within the fitted range.",
        "// Below 0.3 V the iout current falls to zero as 1 - exp(-V(iout,vss) / (iout_knee * Vt)).",
        "// Largest misfit over the grid:",
        *(f"//   {part}" for part in fitted),
    ]
    body = f"""
`include "constants.vams"
`include "disciplines.vams"

module tsense(vdd, vss, vp, vn, iout);
inout vdd, vss, vp, vn, iout;
electrical vdd, vss, vp, vn, iout;

{chr(10).join(parameter_lines(parameters))}

real supply, on, t, t2, t3, t4, s, s2, u, u2, u3;
real vp_open, vn_open, rp_now, rn_now, idd, iout_flat, pin_held, knee;

analog function real softplus;
    input x, width;
    real x, width;
    begin
        softplus = max(x, 0.0) + width * ln(1.0 + exp(-abs(x) / width));
    end
endfunction

analog function real limit;
    input x, low, high, width;
    real x, low, high, width;
    begin
        limit = low + softplus(x - low, width) - softplus(x - high, width);
    end
endfunction

analog begin
    // Variables of the polynomials
    supply = V(vdd, vss);
    on = tanh(supply / supply_knee);
    t = $temperature - `P_CELSIUS0 - {REFERENCE_TEMP:.1f};
    s = limit(supply, supply_min, supply_max, limit_width) - {REFERENCE_SUPPLY:.1f};
    u = limit(V(iout, vss), pin_min, pin_max, limit_width) - {REFERENCE_PIN:.1f};
    t2 = t * t;
    t3 = t2 * t;
    t4 = t3 * t;
    s2 = s * s;
    u2 = u * u;
    u3 = u2 * u;

    // Outputs of the cores behind their resistances
    vp_open = on * ({polynomial_text("vp")});
    vn_open = on * ({polynomial_text("vn")});
    rp_now = rp * max(1.0 + rp_t * t + rp_t2 * t2, {RESISTANCE_FLOOR:g});
    rn_now = rn * max(1.0 + rn_t * t + rn_t2 * t2, {RESISTANCE_FLOOR:g});
    I(vp, vss) <+ (V(vp, vss) - vp_open) / rp_now;
    I(vn, vss) <+ (V(vn, vss) - vn_open) / rn_now;

    // Supply current
    idd = on * exp({polynomial_text("idd")});
    I(vdd, vss) <+ idd;

    // Copy of the reference current, falling to zero with the pin voltage
    iout_flat = on * exp({polynomial_text("iout")});
    pin_held = softplus(V(iout, vss) + pin_floor, floor_width) - softplus(pin_floor, floor_width);
    knee = 1.0 - exp(-pin_held / (iout_knee * $vt));
    I(iout, vss) <+ iout_flat * knee;
end

endmodule
"""
    return "\n".join(header) + "\n" + body


def misfit_parts(fitted, slope):
    parts = [
        f"V_P {fitted['vp'] * 1e3:.3g} mV",
        f"V_N {fitted['vn'] * 1e3:.3g} mV",
        f"V_diff {fitted['vdiff'] * 1e3:.3g} mV ({fitted['vdiff'] / abs(slope):.3g} C)",
        f"idd {fitted['idd'] * 100:.3g} %",
        f"iout {fitted['iout'] * 100:.3g} % from {PIN_MIN:g} V on",
    ]
    if "knee" in fitted:
        parts.append(f"iout {fitted['knee'] * 100:.3g} % of the flat current under {PIN_MIN:g} V")
    return parts


def read_model(path=MODEL):
    """Every parameter of a model file, each a plain number."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing, run make model")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = line.strip()
        if not line.startswith("parameter"):
            continue
        match = PARAMETER_LINE.fullmatch(line)
        if not match:
            raise ModelError(f"{path}:{number}: not a parameter real line: {line}")
        name, value = match.group(1), match.group(2).split(" from ")[0].strip()
        if not PLAIN_NUMBER.fullmatch(value):
            raise ModelError(f"{path}:{number}: {name} is not a number: {value}")
        if name in found:
            raise ModelError(f"{path}:{number}: {name} given twice")
        found[name] = float(value)
    expected = [f"{prefix}_{name}" for prefix, terms in POLYNOMIALS.items() for name, *_ in terms]
    expected += ["rp", "rp_t", "rp_t2", "rn", "rn_t", "rn_t2", "iout_knee", *fixed_parameters()]
    missing = [name for name in expected if name not in found]
    if missing:
        raise ModelError(f"{path}: no parameter {', '.join(missing)}")
    return found


# Decks

def nodeset(bench=BENCH):
    """The bench's ON state of the reference, named for the flat extracted netlist."""
    lines = [line for line in kit.existing(bench, "bench deck").read_text().splitlines()
             if line.lower().startswith(".nodeset")]
    if len(lines) != 1:
        raise ModelError(f"{bench}: {len(lines)} .nodeset lines, one expected")
    return sim.flat_probes(lines[0])


def extracted_dut(netlist, corner=CORNER):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BuildError(f"{netlist}: missing, run make extract")
    return lambda temp: (f"{sim.header(corner, temp).rstrip()}\n.include {netlist.resolve()}",
                         f"xdut vdd 0 vp vn iout tsense\n{nodeset()}", "")


def model_dut(osdi):
    osdi = Path(osdi)
    if not osdi.is_file():
        raise BuildError(f"{osdi}: missing, the model was not compiled")
    return lambda temp: (f".temp {temp:g}\n.model tsense_model tsense",
                         "Ndut vdd 0 vp vn iout tsense_model", f"pre_osdi {osdi.resolve()}")


def deck(dut, title, temp, supply, analysis, pin=REFERENCE_PIN):
    setup, instance, control = dut(temp)
    return f"""* tsense {title} at {temp:g} C, {supply:g} V
{setup}
.param vdd={supply:g}

Vs vdd 0 {{vdd}}
Vo iout 0 {pin:g}
Ip 0 vp 0
In 0 vn 0
{instance}

.control
{control}
set num_threads=1
option reltol=1e-5
{analysis}
.endc
.end
"""


def sweep_text(pins, name):
    return f"""dc vo {pins[0]:g} {pins[-1]:g} {pins[1] - pins[0]:g} \
temp {TEMPERATURES[0]:g} {TEMPERATURES[-1]:g} {TEMPERATURES[1] - TEMPERATURES[0]:g}
let supply_current = -i(vs)
let copy_current = -i(vo)
wrdata {name}.txt v(vp) v(vn) supply_current copy_current"""


GRID_ANALYSIS = sweep_text(FLAT_PINS, "flat") + "\n" + sweep_text(KNEE_PINS, "knee")

POINT_ANALYSIS = """op
let vp = v(vp)
let vn = v(vn)
let idd = -i(vs)
let iout = -i(vo)
print vp vn idd iout"""

REFERENCE_ANALYSIS = POINT_ANALYSIS + f"""
dc vo {PIN_LOW:g} {PIN_HIGH:g} {PIN_HIGH - PIN_LOW:g}
let iout_low = -i(vo)[0]
let iout_high = -i(vo)[1]
print iout_low iout_high
dc ip {-FORCED:g} {FORCED:g} {FORCED:g}
let rp = (v(vp)[2] - v(vp)[0]) / {2 * FORCED:g}
print rp
dc in {-FORCED:g} {FORCED:g} {FORCED:g}
let rn = (v(vn)[2] - v(vn)[0]) / {2 * FORCED:g}
print rn"""


def read_sweep(path, pins, supply):
    """Points of one sweep of the iout pin inside the temperature, which wrdata leaves out."""
    try:
        data = read_columns(path, 8)
    except BenchDataError as error:
        raise ModelError(str(error)) from None
    pin = data[:, 0]
    if np.any(np.abs(data[:, 0::2] - pin[:, None]) > GRID_TOLERANCE):
        raise ModelError(f"{path}: the pin columns disagree")
    if len(pin) != len(TEMPERATURES) * len(pins):
        raise ModelError(f"{path}: expected {len(TEMPERATURES)} blocks of {len(pins)} rows, got {len(pin)} rows")
    if np.any(np.abs(pin - np.tile(pins, len(TEMPERATURES))) > GRID_TOLERANCE):
        raise ModelError(f"{path}: a block is not the pin sweep {pins[0]:g} V to {pins[-1]:g} V")
    temp = np.repeat(TEMPERATURES, len(pins))
    return Grid(temp, np.full_like(temp, supply), pin, data[:, 1], data[:, 3], data[:, 5], data[:, 7])


def read_grid(folder, supply):
    folder = Path(folder)
    return join([read_sweep(folder / "flat.txt", FLAT_PINS, supply),
                 read_sweep(folder / "knee.txt", KNEE_PINS, supply)])


def join(grids):
    return Grid(*(np.concatenate([getattr(grid, name) for grid in grids]) for name in Grid.__dataclass_fields__))


def read_point(text, names=("vp", "vn", "idd", "iout")):
    """Values that one run printed, by name, where a missing or garbled value is an error."""
    values = {name: sim.printed(text, name) for name in names}
    for name, value in values.items():
        if not np.isfinite(value):
            raise sim.SimulationError(f"ngspice printed {name} as {value}")
    return values


def point_figures(values):
    """Figures of the check from the printed values of one run."""
    figures = {"vdiff": values["vp"] - values["vn"], "idd": values["idd"], "iout": values["iout"]}
    figures.update({name: values[name] for name in ("iout_low", "iout_high", "rp", "rn") if name in values})
    return figures


REFERENCE_NAMES = ("vp", "vn", "idd", "iout", "iout_low", "iout_high", "rp", "rn")


def run_point(dut, title, temp, supply, base, reference=False, pin=REFERENCE_PIN):
    analysis = REFERENCE_ANALYSIS if reference else POINT_ANALYSIS
    folder = sim.run_control(deck(dut, title, temp, supply, analysis, pin), base=base, name="point")
    text = (folder / "point.log").read_text(errors="replace")
    return read_point(text, REFERENCE_NAMES if reference else ("vp", "vn", "idd", "iout"))


def measure(dut, view, temp, supply, base, reference):
    return point_figures(run_point(dut, view, temp, supply, base, reference))


def run_grid(dut, supply, base):
    folder = sim.run_control(deck(dut, "grid", REFERENCE_TEMP, supply, GRID_ANALYSIS), base=base, name="grid")
    return read_grid(folder, supply)


def fresh(base):
    """An empty run folder, so that no run of an earlier call is read."""
    if base.exists():
        shutil.rmtree(base)
    base.mkdir(parents=True)
    return base


def run_all(jobs, workers):
    """Results of (label, function) jobs run on workers threads, and the errors of those that failed, by label."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [(label, pool.submit(job)) for label, job in jobs]
        results, errors = {}, {}
        for label, future in futures:
            try:
                results[label] = future.result()
            except BuildError as error:
                errors[label] = str(error)
    return results, errors


# Comparison

@dataclass
class Row:
    point: str
    figure: str
    model: float
    extracted: float
    error: float
    limit: float

    @property
    def passed(self):
        return bool(self.error <= self.limit)

    @property
    def margin(self):
        return self.error / self.limit


def vdiff_error(model, extracted, slope):
    """Difference of V_diff in C through the published slope in V/C."""
    if not abs(slope) > 0:
        raise ModelError(f"slope {slope} V/C cannot turn V_diff into C")
    return abs(model - extracted) / abs(slope)


def relative_error(model, extracted):
    """Difference relative to the extracted value, or inf when that is zero."""
    if extracted == 0:
        return float("inf")
    return abs(model - extracted) / abs(extracted)


def compare(model_points, extracted_points, slope):
    """One row for each figure of each extracted point, which the model must have too."""
    rows = []
    for point, extracted in extracted_points.items():
        if point not in model_points:
            raise ModelError(f"no model run at {point}")
        for name, value in extracted.items():
            if name not in model_points[point]:
                raise ModelError(f"no model figure {name} at {point}")
            model = model_points[point][name]
            if name == "vdiff":
                error = vdiff_error(model, value, slope)
            else:
                error = 100.0 * relative_error(model, value)
            limit_value = LIMITS[name] * (1.0 if name == "vdiff" else 100.0)
            rows.append(Row(point, name, float(model), float(value), float(error), limit_value))
    return rows


def worst(rows, figure=None):
    """The row furthest past or nearest its limit, of one figure or of all."""
    chosen = [row for row in rows if figure is None or row.figure == figure]
    if not chosen:
        raise ModelError(f"no row of {figure}")
    return max(chosen, key=lambda row: float("inf") if np.isnan(row.error) else row.margin)


def table(rows):
    lines = [f"{'point':<13} {'figure':<14} {'model':>14} {'extracted':>14} {'error':>9} {'limit':>6}  result"]
    for row in rows:
        name, scale, unit, error_unit = FIGURES[row.figure]
        lines.append(f"{row.point:<13} {name:<14} {row.model * scale:>9.4f} {unit:<4} {row.extracted * scale:>9.4f} "
                     f"{unit:<4} {row.error:>7.3f} {error_unit:<1} {row.limit:>4g} {error_unit:<1}  "
                     f"{'pass' if row.passed else 'FAIL'}")
    return lines


def point_label(temp, supply):
    return f"{temp:g} C, {supply:.1f} V"


# Commands

def compile_model(model=MODEL, osdi=OSDI):
    model = Path(model)
    if not model.is_file():
        raise ModelError(f"{model}: missing, run make model")
    if shutil.which("openvaf") is None:
        raise BuildError("openvaf is not on PATH, so the Verilog-A model cannot be compiled")
    osdi = Path(osdi)
    osdi.parent.mkdir(parents=True, exist_ok=True)
    osdi.unlink(missing_ok=True)
    done = subprocess.run(["openvaf", str(model), "-o", str(osdi)], capture_output=True, text=True)
    if done.returncode != 0 or not osdi.is_file():
        message = re.sub(r"\x1b\[[0-9;]*m", "", done.stdout + done.stderr).strip().splitlines()
        raise BuildError(f"openvaf failed on {model}: {message[0] if message else f'exit {done.returncode}'}")
    return osdi


def run_fit(netlist=NETLIST, model=MODEL, transfer=TRANSFER, workers=WORKERS, command=COMMAND):
    """Run the grid and the reference point on the extracted netlist, fit, and write the model."""
    netlist = Path(netlist)
    slope = read_transfer(transfer)[1]
    dut = extracted_dut(netlist)
    base = fresh(RUNS / "fit")

    # Run the grid at every supply and the output resistances at three temperatures
    log(f"running {len(SUPPLIES)} grids and {len(RESISTANCE_TEMPS)} reference points on {netlist} at {CORNER}, "
        f"{workers} at once")
    jobs = [(f"grid {supply:g} V", partial(run_grid, dut, supply, base)) for supply in SUPPLIES]
    jobs += [(temp, partial(run_point, dut, "reference", temp, REFERENCE_SUPPLY, base, True))
             for temp in RESISTANCE_TEMPS]
    results, errors = run_all(jobs, workers)
    if errors:
        raise ModelError("; ".join(f"{label}: {error}" for label, error in errors.items()))
    reference = {temp: results.pop(temp) for temp in RESISTANCE_TEMPS}

    # Fit and write
    parameters, fitted = fit(join(list(results.values())), {temp: point["rp"] for temp, point in reference.items()},
                             {temp: point["rn"] for temp, point in reference.items()})
    run = f"commit {commit_id()} on {datetime.date.today().isoformat()}, corner {CORNER}, extracted netlist {netlist}"
    text = model_text(parameters, command, run, misfit_parts(fitted, slope))
    Path(model).write_text(text)
    read_model(model)
    log(f"Rp {parameters['rp'] / 1e6:.4g} MOhm, Rn {parameters['rn'] / 1e6:.4g} MOhm at {REFERENCE_TEMP:g} C, "
        f"iout knee {parameters['iout_knee']:.4g} Vt")
    log(f"largest misfit: {', '.join(misfit_parts(fitted, slope))}")
    log(f"wrote {model}")
    return parameters, fitted


def run_check(netlist=NETLIST, model=MODEL, transfer=TRANSFER, osdi=OSDI, workers=WORKERS):
    """Rows of the model against the extracted netlist, and the errors of the runs that failed."""
    netlist, model = Path(netlist), Path(model)
    read_model(model)
    slope = read_transfer(transfer)[1]
    extracted = extracted_dut(netlist)
    log(f"compiling {model} to {osdi}")
    compiled = model_dut(compile_model(model, osdi))
    base = fresh(RUNS / "check")

    # Run every point on both, with the pin sweep and the resistances
    points = [(temp, supply, True) for temp, supply in CHECK_POINTS]
    points.append((REFERENCE_TEMP, REFERENCE_SUPPLY, True))
    jobs = []
    for view, dut in (("extracted", extracted), ("model", compiled)):
        for temp, supply, reference in points:
            label = (view, point_label(temp, supply))
            jobs.append((label, partial(measure, dut, view, temp, supply, base, reference)))
    log(f"running {len(jobs)} points on {netlist} at {CORNER} and on the model, {workers} at once")
    results, errors = run_all(jobs, workers)
    by_view = {view: {label: figures for (run_view, label), figures in results.items() if run_view == view}
               for view in ("extracted", "model")}
    failed = [f"{view} at {label}: {error}" for (view, label), error in errors.items()]

    # Compare the points that ran on both
    both = {label: figures for label, figures in by_view["extracted"].items() if label in by_view["model"]}
    rows = compare(by_view["model"], both, slope)
    return rows, failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=f"Fit {MODEL} to the extracted block, or check it")
    parser.add_argument("action", choices=("fit", "check"))
    parser.add_argument("--netlist", default=str(NETLIST), help="extracted netlist of tsense (default %(default)s)")
    parser.add_argument("--model", default=str(MODEL), help="Verilog-A model (default %(default)s)")
    parser.add_argument("--workers", type=int, choices=(1, 2, 3), default=WORKERS,
                        help="ngspice runs at once (default %(default)s)")
    argv = sys.argv[1:] if argv is None else argv
    args = parser.parse_args(argv)
    command = " ".join([COMMAND, *map(shlex.quote, argv)])

    try:
        if args.action == "fit":
            run_fit(args.netlist, args.model, workers=args.workers, command=command)
            return 0
        rows, failed = run_check(args.netlist, args.model, workers=args.workers)
    except (BuildError, BenchDataError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # Print every point, then the worst of each figure
    for line in table(rows):
        print(line, flush=True)
    for message in failed:
        print(f"model: run failed: {message}", file=sys.stderr)
    misses = [row for row in rows if not row.passed]
    for figure in dict.fromkeys(row.figure for row in rows):
        row = worst(rows, figure)
        log(f"worst {FIGURES[figure][0]}: {row.error:.3g} {FIGURES[figure][3]} at {row.point}")
    if misses or failed:
        log(f"{len(misses)} of {len(rows)} figures past their limits, {len(failed)} runs failed")
        return 1
    log(f"all {len(rows)} figures within their limits")
    return 0


if __name__ == "__main__":
    sys.exit(main())
