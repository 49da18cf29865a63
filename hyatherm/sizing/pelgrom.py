"""Pelgrom estimate of the reference current spread"""

import ast
import functools
import math
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

from hyatherm import BuildError, kit, schematic, sim

SCHEMATIC = Path(__file__).resolve().parents[2] / "blocks/tsense/tsense_ref.sch"
FET_FILE = "models_fet.spice"
GLOBAL_FILE = "models_global.spice"
PREFIX = "sky130_fd_pr__"
STEP = 1e-3
FIXED = {"mc_mm_switch": 1.0, "mismatch_factor": 1.0}

_assignment = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s;]+)")
_instance = re.compile(r"(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)")


def model_folder(folder=None):
    if folder is not None:
        return Path(folder)
    return kit.kit_folder() / "libs.tech" / "combined" / "continuous"


def _lines(path):
    """Logical lines of a SPICE file, comments dropped and continuations joined."""
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"model file {path} is missing")
    joined = []
    for line in path.read_text(errors="replace").splitlines():
        text = line.split(";")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+") and joined:
            joined[-1] += " " + text[1:].strip()
        else:
            joined.append(text.strip())
    return joined


@functools.lru_cache(maxsize=None)
def _global_parameters(folder):
    path = Path(folder) / GLOBAL_FILE
    found = {}
    for line in _lines(path):
        if line.lower().startswith(".param"):
            found.update((name.lower(), value) for name, value in _assignment.findall(line[6:]))
    return path, found


@functools.lru_cache(maxsize=None)
def _subckt(folder, model):
    path = Path(folder) / FET_FILE
    name = PREFIX + model
    body, inside = [], False
    for line in _lines(path):
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[0] == ".ends":
            break
        elif inside:
            body.append(line)
    if not inside:
        raise BuildError(f"{path}: no subckt {name}")

    parameters, delvto = {}, None
    for line in body:
        pairs = {key.lower(): value for key, value in _assignment.findall(line)}
        if line.lower().startswith(".param"):
            parameters.update(pairs)
        elif line.lower().startswith("m") and "delvto" in pairs:
            delvto = pairs["delvto"]
    if delvto is None:
        raise BuildError(f"{path}: subckt {name} has no delvto")

    # Refuse a kit that draws any other parameter at random, because only the threshold term is modelled here
    def threshold(match):
        key = match.group(1).lower()
        return key == "delvto" or key in parameters and re.search(rf"\b{key}\b", delvto, re.I)

    for line in body:
        if "agauss" in _assignment.sub(lambda match: "" if threshold(match) else match.group(0), line).lower():
            raise BuildError(f"{path}: {name} draws more than delvto at random, which the estimate leaves out")
    return path, parameters, delvto


class _Expression:
    """Evaluate one kit expression with the mismatch draw held at a given number of sigma."""

    def __init__(self, folder, model, geometry, draw):
        self.folder = folder
        self.model = model
        self.geometry = geometry
        self.draw = draw
        self.path, self.parameters, self.delvto = _subckt(folder, model)
        self.read = {}

    def value(self, text):
        source = text.strip().strip("{}'").lower().replace("^", "**")
        try:
            tree = ast.parse(source, mode="eval")
        except SyntaxError:
            raise BuildError(f"{self.path}: cannot read expression {text} of {PREFIX}{self.model}") from None
        return self._node(tree.body, text)

    def _node(self, node, text):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return self._name(node.id)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = self._node(node.operand, text)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp):
            left, right = self._node(node.left, text), self._node(node.right, text)
            operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right, ast.Mult: lambda: left * right,
                          ast.Div: lambda: left / right, ast.Pow: lambda: left ** right}
            if type(node.op) in operations:
                try:
                    return operations[type(node.op)]()
                except (ZeroDivisionError, OverflowError):
                    raise BuildError(f"{self.path}: {text} of {PREFIX}{self.model} has no value") from None
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            arguments = [self._node(argument, text) for argument in node.args]
            if node.func.id == "agauss" and len(arguments) == 3 and arguments[2] != 0:
                mean, spread, sigmas = arguments
                return mean + self.draw * spread / sigmas
            if node.func.id == "sqrt" and len(arguments) == 1 and arguments[0] >= 0:
                return math.sqrt(arguments[0])
        raise BuildError(f"{self.path}: cannot evaluate {text} of {PREFIX}{self.model}")

    def _name(self, name):
        if name in self.geometry:
            return self.geometry[name]
        if name in FIXED:
            return FIXED[name]

        # Zero the corner and process shifts, so that only the mismatch term is left
        if name.startswith("sw_vth0_") or name.endswith("_mc"):
            return 0.0
        if name in self.parameters:
            return self.value(self.parameters[name])
        path, parameters = _global_parameters(self.folder)
        if name not in parameters:
            raise BuildError(f"{path}: parameter {name} is missing")
        try:
            number = float(parameters[name])
        except ValueError:
            raise BuildError(f"{path}: parameter {name} = {parameters[name]} is not a number") from None
        self.read[name] = number
        return number


def _evaluate(model, w, l, mult, folder, draw):
    model = model.removeprefix(PREFIX)
    expression = _Expression(str(model_folder(folder)), model, {"w": float(w), "l": float(l), "mult": float(mult)}, draw)
    return expression.value(expression.delvto), expression


def sigma_vth(model, w, l, mult=1, folder=None):
    """One-sigma threshold mismatch in V of one instance, from the kit's own delvto expression."""
    shifted, _ = _evaluate(model, w, l, mult, folder, 1.0)
    nominal, _ = _evaluate(model, w, l, mult, folder, 0.0)
    return abs(shifted - nominal)


@dataclass
class Source:
    model: str
    parameter: str
    value: float
    parameter_file: Path
    expression: str
    expression_file: Path

    def __str__(self):
        return (f"{self.parameter} = {self.value:g} V um from {self.parameter_file}, scaled by delvto of "
                f"{PREFIX}{self.model} in {self.expression_file}")


def mismatch_source(model, folder=None):
    """The parameter and file that sigma_vth reads for a model, for the sizing report."""
    _, expression = _evaluate(model, 1.0, 1.0, 1, folder, 1.0)
    if len(expression.read) != 1:
        raise BuildError(f"{expression.path}: delvto of {PREFIX}{expression.model} reads "
                         f"{len(expression.read)} kit parameters, not one")
    (parameter, value), = expression.read.items()
    path, _ = _global_parameters(expression.folder)
    return Source(expression.model, parameter, value, path, expression.delvto, expression.path)


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    rest: str
    w: float
    l: float
    mult: float

    @property
    def offset_source(self):
        return f"vdvt_{self.name.lower()}"

    @property
    def offset_node(self):
        return f"dvt_{self.name.lower()}"


def _number(device, parameters, key, default=None):
    text = parameters.get(key.lower(), default)
    if text is None:
        raise BuildError(f"{device}: no {key} in the netlist")
    try:
        return float(str(text).strip("'{}"))
    except ValueError:
        raise BuildError(f"{device}: {key}={text} is not a number") from None


def read_netlist(text, cell="tsense_ref"):
    """Lines of the cell's subckt, and its MOS instances."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    starts = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]]
    if not starts:
        raise BuildError(f"netlist has no subckt {cell}")
    ends = [i for i in range(starts[0], len(lines)) if lines[i].lower().startswith(".ends")]
    if not ends:
        raise BuildError(f"subckt {cell} has no .ends")
    body = lines[starts[0]:ends[0] + 1]

    devices = []
    for line in body:
        match = _instance.match(line)
        if not (line.lower().startswith("x") and match and "fet" in match.group(6).lower()):
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        parameters = {key.lower(): value for key, value in _assignment.findall(rest)}
        mult = _number(name, parameters, "mult", parameters.get("m", 1))
        if "m" in parameters and _number(name, parameters, "m") != mult:
            raise BuildError(f"{name}: mult={parameters['mult']} and m={parameters['m']} differ")
        devices.append(Device(name, drain, gate, source, bulk, model.lower().removeprefix(PREFIX), rest,
                              _number(name, parameters, "W"), _number(name, parameters, "L"), mult))
    if not devices:
        raise BuildError(f"subckt {cell} has no MOS instances")
    return body, devices


# Reference netlist and its ON state

def netlist_for(sizing, work):
    stamped = Path(work) / "tsense_ref.sch"
    stamped.write_text(schematic.stamp_text(SCHEMATIC.read_text(), sizing))
    return schematic.netlist(stamped, work)


def nodeset(instance, vdd, vpg="vpg", vng="vng"):
    """Initial guess of the ON state, for every operating point of the reference.

    vpg and vng name the outer nets on the instance's bias ports, since a port is no node of its own inside it.
    """
    return (f".nodeset v({vng})=0.45 v({vpg})={vdd - 0.95:g} v({instance}.vg)=0.8 "
            f"v({instance}.x)={vdd:g} v({instance}.xb)=0\n")


def sensitivity_deck(netlist, corner="tt", temp=27.0, vdd=1.8, step=STEP):
    """Deck that steps a gate offset of every MOS instance in turn, writing iout after each operating point."""
    body, devices = read_netlist(Path(netlist).read_text())

    # Put a zero source in series with every gate
    by_name = {device.name: device for device in devices}
    subckt = []
    for line in body:
        match = _instance.match(line)
        device = by_name.get(match.group(1)) if match else None
        if device is None:
            subckt.append(line)
            continue
        subckt.append(f"{device.name} {device.drain} {device.offset_node} {device.source} {device.body} "
                      f"{PREFIX}{device.model}{device.rest}")
        subckt.append(f"{device.offset_source} {device.offset_node} {device.gate} 0")

    names = " ".join(device.offset_source for device in devices)
    deck = (f"* tsense_ref threshold sensitivities\n" + sim.header(corner, temp) + "\n".join(subckt) + "\n"
            + f"Vdd vdd 0 {vdd}\nVo iout 0 0.9\nxdut vdd 0 iout vpg vng tsense_ref\n"
            + nodeset("xdut", vdd)
            + ".control\nset appendwrite\nop\nlet iout = -i(vo)\nwrdata iout.txt iout\n"
            + f"foreach name {names}\n  foreach offset {step} {-step}\n    alter v.xdut.$name dc = $offset\n"
            + "    op\n    let iout = -i(vo)\n    wrdata iout.txt iout\n  end\n  alter v.xdut.$name dc = 0\nend\n"
            + ".endc\n.end\n")
    return deck, devices


def estimate(netlist, corner="tt", temp=27.0, vdd=1.8, folder=None, step=STEP):
    """sigma(Iref)/Iref of the reference, with each instance's share, from one ngspice run."""
    deck, devices = sensitivity_deck(netlist, corner, temp, vdd, step)
    run = sim.run_control(deck, base="build/sim/pelgrom", name="sensitivity")

    # Refuse a run in which an alter or an operating point failed, because iout would then be stale
    log = (run / "sensitivity.log").read_text()
    if re.search(r"no such device|aborted|iteration limit", log, re.I):
        raise sim.SimulationError(f"{run}: sensitivity run did not step every gate")
    path = run / "iout.txt"
    if not path.is_file():
        raise sim.SimulationError(f"{run}: no iout.txt")
    currents = [float(line.split()[1]) for line in path.read_text().splitlines() if line.strip()]
    if len(currents) != 1 + 2 * len(devices) or min(currents) <= 0:
        raise sim.SimulationError(f"{run}: {len(currents)} currents for {len(devices)} devices")

    terms = []
    for index, device in enumerate(devices):
        raised, lowered = currents[1 + 2 * index], currents[2 + 2 * index]

        # Sensitivity is per volt of the kit's delvto, which acts as minus a gate offset in both polarities
        sensitivity = -(math.log(raised) - math.log(lowered)) / (2 * step)
        sigma = sigma_vth(device.model, device.w, device.l, device.mult, folder)
        terms.append({"instance": device.name, "model": device.model, "w": device.w, "l": device.l,
                      "mult": device.mult, "sigma_vth": sigma, "sensitivity": sensitivity,
                      "term": abs(sensitivity) * sigma})
    terms.sort(key=lambda term: term["term"], reverse=True)
    return {"iout": currents[0], "sigma": math.sqrt(sum(term["term"] ** 2 for term in terms)), "terms": terms,
            "corner": corner, "temp": temp, "vdd": vdd}


def for_sizing(sizing, corner="tt", temp=27.0, vdd=1.8, folder=None):
    with tempfile.TemporaryDirectory(prefix="pelgrom-") as work:
        netlist = netlist_for(sizing, work)
        return estimate(netlist, corner, temp, vdd, folder)
