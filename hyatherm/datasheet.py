"""Datasheet of tsense"""

import argparse
import csv
import datetime
import functools
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

try:
    import tomllib
except ModuleNotFoundError:
    # Python 3.10 has no tomllib, so its backport stands in
    import tomli as tomllib

import numpy as np

from hyatherm import BuildError
from hyatherm.benches import mc, tempsweep
from hyatherm.benches.settle import TRANSFER, BenchDataError, read_transfer
from hyatherm.benches.transfer import commit_id

COMMAND = "python3 -m hyatherm.datasheet"
CONFIG = "signoff/tsense.toml"
SIGNOFF_RUN = "build/signoff/tsense"
SCHEMATIC_RUN = "build/signoff/schematic"
MC_TT = "doc/mc/tt.csv"
MC_CORNERS = "doc/mc/corners.csv"
DATASHEET = "doc/datasheet.md"
PICTURES = "doc/pictures"
SIGNOFF_COMMAND = "signoff run signoff/tsense.toml"
SCHEMATIC_COMMAND = ("signoff sim signoff/tsense.toml op tempsweep startup supply iref --corner tt --schematic "
                     "--samples 0 --out build/signoff/schematic")

BLOCK = "tsense"
NOT_RUN = "not run"
DPI = 100

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE_LINE = re.compile(r"\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*")
RUN_LINE = re.compile(r"Run (?P<command>.+) at commit (?P<commit>\S+) on (?P<date>\d{4}-\d{2}-\d{2})"
                      r"(?:, (?P<seconds>\d+) s)?")
SEED_LINE = re.compile(r"Seeds (?P<first>\d+) to (?P<last>\d+)\b.*")
STATISTIC_WHERE = re.compile(r"(\S+) of (\d+) samples")
FOLDER_POINT = re.compile(r"_(?!sample_)([a-z][a-z0-9]*)_(-?\d+(?:\.\d+)?(?:e-?\d+)?)")
FOLDER_NAME = re.compile(rf"(?P<point>(?:{FOLDER_POINT.pattern})*)(?:_sample_(?P<sample>\d+))?")

# Rows that the sections after the specification table read by name
SECTION_ROWS = ("idd_typ", "op_on", "tf_err", "idd_max", "lin_err", "slope_min", "mc_yield", "startup", "startup_on",
                "startup_vdiff", "startup_mc", "area", "supply_sens", "supply_sens_max", "mc_abs_err",
                "lin_err_corners", "mc_yield_corners", "trim_err_mc", "trim_err_corners", "idd_mc",
                "supply_sens_mc")

# Function of each pin of the block, in the order of its ports
PINS = {
    "vdd": "supply",
    "vss": "supply",
    "vp": "output",
    "vn": "output",
    "iout": "output",
}


def log(message):
    print(f"datasheet: {message}", flush=True)


# Configuration

@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def nominal(self):
        return {"temp": self.temp, "vdd": self.vdd}


@dataclass
class Row:
    name: str
    figure: str
    about: str = ""
    unit: str = ""
    low: float | None = None
    high: float | None = None
    stretch: bool = False
    samples: int = 0
    statistic: str = "worst"
    corners: list = field(default_factory=list)
    at: dict = field(default_factory=dict)

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def quantity(self):
        return self.figure.rpartition(".")[2]

    @property
    def description(self):
        return self.about or self.name

    @property
    def limited(self):
        return self.low is not None or self.high is not None

    def margin(self, value):
        return min([sign * (value - bar) for sign, bar in ((1, self.low), (-1, self.high)) if bar is not None],
                   default=0.0)


@dataclass
class Config:
    path: Path
    corners: list
    rows: list
    benches: set
    ports: dict

    @property
    def typical(self):
        return next(corner for corner in self.corners if corner.process == "tt")

    def row(self, name):
        found = [row for row in self.rows if row.name == name]
        if not found:
            raise BuildError(f"{self.path}: has no row {name}, which the datasheet reads")
        return found[0]


def read_config(path):
    """Corners, rows, benches and cells of a signoff configuration and the files it includes."""
    entries = {"corner": [], "spec": [], "bench": [], "cell": []}

    def load(file):
        if not file.is_file():
            raise BuildError(f"{file}: missing")
        try:
            content = tomllib.loads(file.read_text())
        except tomllib.TOMLDecodeError as error:
            raise BuildError(f"{file}: {error}") from None

        # Follow includes from the project's root, as signoff does
        includes = content.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            load(Path(name))
        for key in entries:
            entries[key] += content.get(key, [])

    path = Path(path)
    load(path)
    try:
        corners = [Corner(entry["name"], entry.get("process", entry["name"]), float(entry["vdd"]),
                          float(entry["temp"])) for entry in entries["corner"]]
        rows = [Row(name=entry["name"], figure=entry["figure"], about=entry.get("about", ""),
                    unit=entry.get("unit", ""), low=entry.get("min"), high=entry.get("max"),
                    stretch=entry.get("stretch", False), samples=entry.get("samples", 0),
                    statistic=entry.get("statistic", "worst"), corners=entry.get("corners", []),
                    at=entry.get("at", {})) for entry in entries["spec"]]
        benches = {entry["name"] for entry in entries["bench"]}
        ports = {entry["name"]: entry["ports"].split() for entry in entries["cell"]}
    except KeyError as error:
        raise BuildError(f"{path}: an entry lacks the key {error}") from None

    # Check what the tables are matched by
    if not any(corner.process == "tt" for corner in corners):
        raise BuildError(f"{path}: no corner has process tt")
    descriptions = [row.description for row in rows]
    if len(set(descriptions)) != len(descriptions):
        twice = sorted({text for text in descriptions if descriptions.count(text) > 1})
        raise BuildError(f"{path}: rows share the description {twice[0]!r}, so table.md cannot name them")
    if BLOCK not in ports:
        raise BuildError(f"{path}: has no [[cell]] {BLOCK}")
    return Config(path, corners, rows, benches, ports)


def row_points(row, corner):
    """Conditions of every run of a row at a corner."""
    keys = list(row.at)
    lists = [value if isinstance(value, list) else [value] for value in row.at.values()]
    return [{**corner.nominal, **dict(zip(keys, map(float, combination)))} for combination in product(*lists)]


def same_point(first, second):
    return first.keys() == second.keys() and all(abs(first[key] - second[key]) < 1e-9 for key in first)


# Sign-off output

@dataclass
class Value:
    row: str
    where: str
    value: float
    corner: str | None = None
    point: dict = field(default_factory=dict)
    sample: int | None = None
    statistic: str = ""


@dataclass
class Run:
    folder: Path
    values: dict
    table: dict
    status: dict

    def of(self, name):
        return self.values.get(name, [])


def parse_where(where, config, source):
    """Corner, conditions, sample and statistic of a where field of values.csv."""
    head, _, tail = where.partition(", ")
    words = head.split()
    corners = [corner.name for corner in config.corners]
    if not words or words[0] not in corners:
        return Value("", where, 0.0)
    found = Value("", where, 0.0, corner=words[0])
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest and rest[0].isdigit():
            found.sample = int(rest.pop(0))
            continue
        key, sign, text = word.partition("=")
        try:
            found.point[key] = float(text)
        except ValueError:
            raise BuildError(f"{source}: where {where!r} is not understood") from None
        if not sign:
            raise BuildError(f"{source}: where {where!r} is not understood")
    if tail:
        if not STATISTIC_WHERE.fullmatch(tail):
            raise BuildError(f"{source}: where {where!r} is not understood")
        found.statistic = tail
    return found


def read_values(path, config, netlist):
    """Every value of values.csv by row, each from the netlist expected."""
    if not path.is_file():
        raise BuildError(f"{path}: missing")
    names = {row.name: row for row in config.rows}
    values = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != VALUES_HEADER:
            raise BuildError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
        for number, fields in enumerate(reader, 2):
            source = f"{path}:{number}"
            if len(fields) != len(VALUES_HEADER):
                raise BuildError(f"{source}: {len(fields)} fields, {len(VALUES_HEADER)} expected")
            name, where, text, _, made = fields
            if name not in names:
                raise BuildError(f"{source}: row {name} is not in {config.path}")
            try:
                value = float(text)
            except ValueError:
                raise BuildError(f"{source}: not a number: {text!r}") from None
            if not math.isfinite(value):
                raise BuildError(f"{source}: not a finite number: {text!r}")
            if made != netlist:
                raise BuildError(f"{source}: netlist {made!r}, {netlist!r} expected")
            found = parse_where(where, config, source)
            if found.corner is None and names[name].bench in config.benches:
                raise BuildError(f"{source}: where {where!r} names no corner of {config.path}")
            found.row, found.value = name, value
            values.setdefault(name, []).append(found)
    return values


def split_cells(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    return [cell.strip().replace("\\|", "|") for cell in cells[1:-1]]


def read_table(path, config):
    """Cells of table.md by row name."""
    if not path.is_file():
        raise BuildError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER:
        raise BuildError(f"{path}: the header is not | {' | '.join(TABLE_HEADER)} |")
    rows = {row.description: row for row in config.rows}
    table = {}
    for number, line in enumerate(lines[2:], 3):
        cells = split_cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise BuildError(f"{path}:{number}: {len(cells)} cells, {len(TABLE_HEADER)} expected")
        if cells[0] not in rows:
            raise BuildError(f"{path}:{number}: row {cells[0]!r} is not in {config.path}")
        if rows[cells[0]].name in table:
            raise BuildError(f"{path}:{number}: row {cells[0]!r} is given twice")
        table[rows[cells[0]].name] = dict(zip(TABLE_HEADER, cells))
    return table


def row_status(row, values):
    if not row.limited:
        return "measured"
    return "met" if all(row.margin(value.value) >= 0 for value in values) else "not met"


def read_run(folder, config, netlist, complete):
    """table.md and values.csv of one run, checked against each other."""
    folder = Path(folder)
    table_path, values_path = folder / "spec" / "table.md", folder / "spec" / "values.csv"
    table = read_table(table_path, config)
    values = read_values(values_path, config, netlist)
    status = {}
    for row in config.rows:
        cells = table.get(row.name)
        if cells is None:
            if complete:
                raise BuildError(f"{table_path}: has no row {row.name}; sign off again with {config.path}")
            continue
        measured = values.get(row.name, [])
        if not cells["Worst"]:
            if complete:
                raise BuildError(f"{table_path}: row {row.name} was not measured")
            if measured:
                raise BuildError(f"{values_path}: row {row.name} has values that table.md does not show")
            continue
        if not measured:
            raise BuildError(f"{values_path}: has no line of row {row.name}, which {table_path} shows")

        # Check the table's spread and status against the values
        numbers = [value.value for value in measured]
        if (f"{min(numbers):.5g}", f"{max(numbers):.5g}") != (cells["Least"], cells["Greatest"]):
            raise BuildError(f"{table_path}: row {row.name} spans {cells['Least']} to {cells['Greatest']}, "
                             f"but values.csv spans {min(numbers):.5g} to {max(numbers):.5g}")
        status[row.name] = row_status(row, measured)
        word = cells["Status"].replace(" (stretch)", "").replace(" on the schematic", "")
        if {"missed": "not met"}.get(word, word) != status[row.name]:
            raise BuildError(f"{table_path}: row {row.name} is {cells['Status']!r}, but its values are "
                             f"{status[row.name]}")
    for name in values:
        if name not in table:
            raise BuildError(f"{values_path}: row {name} is not in {table_path}")
    return Run(folder, values, table, status)


@functools.cache
def folder_figures(folder):
    """Figures printed as 'name = value' in a run's log and its post's log."""
    logs = [folder / "run.log", folder / "post.log"]
    if not any(path.is_file() for path in logs):
        raise BuildError(f"{folder}: has neither run.log nor post.log")
    found = {}
    for path in logs:
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE_LINE.fullmatch(line)
                if match:
                    found[match[1]] = float(match[2])
    return found


def figure_of(folder, name):
    found = folder_figures(Path(folder))
    if name not in found:
        raise BuildError(f"{folder}: prints no {name}")
    return found[name]


def parse_folder(name, config, bench):
    """Corner, conditions and sample of a run folder such as tt_temp_-40_vdd_1.6_sample_3."""
    for corner in sorted(config.corners, key=lambda corner: -len(corner.name)):
        if name == corner.name or name.startswith(corner.name + "_"):
            match = FOLDER_NAME.fullmatch(name[len(corner.name):])
            if match:
                point = {**corner.nominal, **{key: float(text) for key, text in FOLDER_POINT.findall(match["point"])}}
                return corner.name, point, int(match["sample"]) if match["sample"] else None
    raise BuildError(f"spec/{bench}/{name}: the folder's name gives no corner and conditions")


@dataclass
class Spread:
    point: dict
    values: np.ndarray

    @property
    def mean(self):
        return float(self.values.mean())

    @property
    def three_sigma(self):
        # Equal values leave rounding noise in std, so give them an exact zero
        if np.ptp(self.values) == 0:
            return 0.0
        return 3.0 * float(self.values.std(ddof=1))


def mismatch(row, folder, config, corner=None):
    """Spread of a row's figure over the samples at a corner, the typical one unless named, whose bench and
    conditions are the row's."""
    corner = corner or config.typical
    bench = Path(folder) / "spec" / row.bench
    if row.bench not in config.benches or not bench.is_dir():
        return []
    wanted = row_points(row, corner)
    groups = []
    for path in sorted(bench.iterdir()):
        if not path.is_dir():
            continue
        name, point, sample = parse_folder(path.name, config, row.bench)
        if name != corner.name or sample is None or not any(same_point(point, other) for other in wanted):
            continue
        group = next((group for group in groups if same_point(group[0], point)), None)
        if group is None:
            group = (point, {})
            groups.append(group)
        group[1][sample] = path

    spreads = []
    for point, samples in groups:
        numbers = sorted(samples)
        if numbers != list(range(1, len(numbers) + 1)):
            raise BuildError(f"{bench}: samples {numbers} at {point_text(point)}, 1 to {len(numbers)} expected")
        if len(numbers) < 2:
            raise BuildError(f"{bench}: one sample at {point_text(point)}, so no spread")
        spreads.append(Spread(point, np.array([figure_of(samples[number], row.quantity) for number in numbers])))
    return spreads


# Monte Carlo records

@dataclass
class MonteCarlo:
    path: Path
    command: str
    commit: str
    date: str
    seconds: str
    seeds: str
    rows: list

    def column(self, name, corner=None):
        return np.array([row[name] for row in self.rows if corner is None or row["corner"] == corner], dtype=float)

    @property
    def corners(self):
        return list(dict.fromkeys(row["corner"] for row in self.rows))


def read_monte_carlo(path):
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"{path}: missing; make mc writes it")
    lines = path.read_text().splitlines()
    header = [line[1:].strip() for line in lines if line.startswith("#")]
    run = next((RUN_LINE.fullmatch(line) for line in header if RUN_LINE.fullmatch(line)), None)
    if run is None:
        raise BuildError(f"{path}: no run header ('# Run COMMAND at commit ID on DATE'), so its run is unknown")
    seeds = next((SEED_LINE.fullmatch(line) for line in header if SEED_LINE.fullmatch(line)), None)

    # Read each sample, refusing any field that is not a number
    body = [line for line in lines if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(body)
    if reader.fieldnames != list(mc.COLUMNS):
        raise BuildError(f"{path}: columns {reader.fieldnames}, {list(mc.COLUMNS)} expected")
    rows = []
    for number, record in enumerate(reader, len(header) + 2):
        try:
            row = {"corner": record["corner"], "sample": int(record["sample"]), "seed": int(record["seed"]),
                   "within": int(record["within"])}
            row |= {name: float(record[name]) for name in mc.COLUMNS if name not in row}
        except (TypeError, ValueError):
            raise BuildError(f"{path}:{number}: not a number in {','.join(map(str, record.values()))}") from None
        if not all(math.isfinite(value) for value in row.values() if isinstance(value, float)):
            raise BuildError(f"{path}:{number}: not a finite number")
        rows.append(row)
    if len(rows) < 2:
        raise BuildError(f"{path}: {len(rows)} samples, so no spread")
    return MonteCarlo(path, run["command"], run["commit"], run["date"], run["seconds"] or "",
                      f"{seeds['first']} to {seeds['last']}" if seeds else "", rows)


# Formatting

def number(value, digits=4):
    """A value to digits significant figures, in plain notation from 0.001 to 999999."""
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    size = math.floor(math.log10(abs(value)))
    if size < -3 or size > 5:
        return f"{value:.{digits - 1}e}"
    return f"{value:.{max(0, digits - 1 - size)}f}"


def volts(value):
    text = f"{value:g}"
    return text if "." in text or "e" in text else text + ".0"


def point_text(point, keys=None):
    """Conditions as 'temp C, vdd V', the temperature first."""
    keys = sorted(point if keys is None else keys, key=lambda key: ({"temp": 0, "vdd": 1}.get(key, 2), key))
    parts = []
    for key in keys:
        if key == "temp":
            parts.append(f"{point[key]:g} C")
        elif key == "vdd":
            parts.append(f"{volts(point[key])} V")
        else:
            parts.append(f"{key} {point[key]:g}")
    return ", ".join(parts)


def where_text(value):
    if value.corner is None:
        return ""
    parts = [value.corner] + ([point_text(value.point)] if value.point else [])
    if value.sample is not None:
        parts.append(f"sample {value.sample}")
    return ", ".join(parts)


def limit_text(row):
    prefix = "" if row.statistic == "worst" else f"{row.statistic} "
    if row.low is not None and row.high is not None:
        return f"{prefix}{row.low:g} to {row.high:g}"
    if row.high is not None:
        return f"{prefix}≤ {row.high:g}"
    if row.low is not None:
        return f"{prefix}≥ {row.low:g}"
    return "none"


def worst(row, values):
    """The value that sign-off judges: least margin, or the greatest for a row with no limit."""
    if row.limited:
        return min(values, key=lambda value: row.margin(value.value))
    return max(values, key=lambda value: value.value)


def typical_cell(row, values, typical):
    chosen = [value for value in values if value.corner in (typical.name, None)]
    if not chosen:
        return NOT_RUN
    found = worst(row, chosen)
    notes = []
    if found.point and len(chosen) > 1:
        notes.append(point_text(found.point))
    if found.sample is not None:
        notes.append(f"worst of {sum(value.sample is not None for value in chosen)} samples")
    if found.statistic:
        notes.append(found.statistic)
    return number(found.value) + (f" ({', '.join(notes)})" if notes else "")


def spread_cells(row, spreads):
    if not spreads:
        return NOT_RUN, NOT_RUN
    means, sigmas = [], []
    for spread in spreads:
        label = point_text(spread.point, list(row.at)) if row.at else ""
        means.append(f"{number(spread.mean)} ({', '.join(filter(None, [str(len(spread.values)), label]))})")
        sigmas.append(number(spread.three_sigma) + (f" ({label})" if label else ""))
    return "<br>".join(means), "<br>".join(sigmas)


def spec_cells(row, signoff, schematic, folder, config):
    """Cells of one row of the datasheet's specification table."""
    typical = config.typical
    values = signoff.of(row.name)
    least = min(values, key=lambda value: value.value)
    greatest = max(values, key=lambda value: value.value)
    mean, sigma = spread_cells(row, mismatch(row, folder, config))
    status = signoff.status[row.name] + (" (stretch)" if row.stretch else "")

    def spot(value):
        where = where_text(value)
        return number(value.value) + (f" ({where})" if where else "")

    return {
        "name": row.name,
        "description": row.description,
        "limit": limit_text(row),
        "unit": row.unit,
        "schematic": typical_cell(row, schematic.of(row.name), typical),
        "extracted": typical_cell(row, values, typical),
        "least": spot(least),
        "greatest": spot(greatest),
        "mean": mean,
        "sigma": sigma,
        "status": status,
    }


def markdown_row(cells):
    return "| " + " | ".join(str(cell).replace("|", "\\|") for cell in cells) + " |"


def markdown_table(header, rows):
    return [markdown_row(header), "|" + "---|" * len(header), *(markdown_row(row) for row in rows)]


SPEC_HEADER = ["row", "description", "limit", "unit", "schematic, tt", "extracted, tt", "least", "greatest",
               "mismatch mean", "mismatch 3σ", "status"]
SPEC_KEYS = ["name", "description", "limit", "unit", "schematic", "extracted", "least", "greatest", "mean", "sigma",
             "status"]


# Runs

def tree_changes(out, pictures):
    """Tracked files that differ from the commit, other than the datasheet and its plots."""
    done = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    if done.returncode != 0:
        raise BuildError("git status failed, so the state of the working tree is unknown")
    changed = [line[3:].strip() for line in done.stdout.splitlines() if line.strip()]
    plots = (Path(pictures) / "datasheet_").as_posix()
    return [name for name in changed if name != Path(out).as_posix() and not name.startswith(plots)]


def file_date(path):
    return datetime.date.fromtimestamp(Path(path).stat().st_mtime).isoformat()


@dataclass
class Sources:
    commit: str
    signoff_date: str
    signoff_command: str
    schematic_date: str
    schematic_command: str
    report: dict
    changes: list

    @property
    def signoff_label(self):
        return f"sign-off run, commit {self.commit}, {self.signoff_date}: {self.signoff_command}"


def read_report(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise BuildError(f"{path}: missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BuildError(f"{path}: {error}") from None
    if not isinstance(report, dict) or "verdict" not in report or not isinstance(report.get("checks"), dict):
        raise BuildError(f"{path}: holds no verdict and checks")
    return report


# Block figures

@dataclass
class Block:
    config: Config
    signoff: Run
    schematic: Run
    sources: Sources
    transfer: tuple
    sweeps: dict
    nominal: dict
    operating: dict
    tt: MonteCarlo
    corners: MonteCarlo | None
    trim: dict = field(default_factory=dict)
    line: dict = field(default_factory=dict)

    def values(self, name):
        return self.signoff.of(self.config.row(name).name)

    def at(self, name, corner):
        return [value for value in self.values(name) if value.corner == corner]

    def one(self, name, corner):
        found = [value for value in self.at(name, corner) if not value.point and value.sample is None]
        if len(found) != 1:
            raise BuildError(f"{self.signoff.folder}: row {name} has {len(found)} values at {corner}, one expected")
        return found[0].value

    def spread(self, name):
        return mismatch(self.config.row(name), self.signoff.folder, self.config)


def trim_curve(temp, vdiff, slope):
    """Error of the reading after the offset at 27 C is removed, as the tempsweep post takes it."""
    above = int(np.searchsorted(temp, tempsweep.REFERENCE_TEMP))
    below = above - 1
    share = (tempsweep.REFERENCE_TEMP - temp[below]) / (temp[above] - temp[below])
    trimmed = vdiff[below] + share * (vdiff[above] - vdiff[below])
    return tempsweep.REFERENCE_TEMP + (vdiff - trimmed) / slope - temp


def line_curve(temp, vdiff):
    slope, intercept = tempsweep.fit_line(temp, vdiff)
    return (vdiff - (slope * temp + intercept)) / slope


def read_block(args, config):
    log(f"reading {args.signoff}")
    signoff = read_run(args.signoff, config, "layout", complete=True)
    report = read_report(args.signoff)
    log(f"reading {args.schematic}")
    schematic = read_run(args.schematic, config, "schematic", complete=False)
    for name in SECTION_ROWS:
        config.row(name)
    log(f"reading {args.mc}")
    tt = read_monte_carlo(args.mc)
    if tt.corners != [config.typical.name]:
        raise BuildError(f"{args.mc}: holds corners {tt.corners}, {config.typical.name} alone expected")
    corners = None
    if Path(args.mc_corners).is_file():
        log(f"reading {args.mc_corners}")
        corners = read_monte_carlo(args.mc_corners)
        if corners.corners != [corner.name for corner in config.corners]:
            raise BuildError(f"{args.mc_corners}: holds corners {corners.corners}, "
                             f"{[corner.name for corner in config.corners]} expected")
    else:
        log(f"{args.mc_corners} is not there, so the datasheet says the corners run is not recorded")
    try:
        transfer = read_transfer(args.transfer)
    except BenchDataError as error:
        raise BuildError(str(error)) from None

    # Read the nominal sweep and operating point of every corner
    sweeps, nominal, operating = {}, {}, {}
    for corner in config.corners:
        folder = Path(args.signoff) / "spec" / "tempsweep" / corner.name
        try:
            temp, vp, vn, _, _ = tempsweep.read_sweep(folder)
        except BenchDataError as error:
            raise BuildError(str(error)) from None
        sweeps[corner.name] = (temp, vp - vn)
        nominal[corner.name] = {name: figure_of(folder, name) for name in
                                ("slope", "lin_err", "tf_err", "trim_err", "idd_max", "vdiff_min")}
        operating[corner.name] = {name: figure_of(Path(args.signoff) / "spec" / "op" / corner.name, name)
                                  for name in ("idd", "iout")}

    sources = Sources(commit_id(), file_date(Path(args.signoff) / "report.json"), args.signoff_command,
                      file_date(Path(args.schematic) / "spec" / "values.csv"), args.schematic_command, report,
                      tree_changes(args.out, args.pictures))
    block = Block(config, signoff, schematic, sources, transfer, sweeps, nominal, operating, tt, corners)

    # Check the error curves against what the post printed
    for corner, (temp, vdiff) in sweeps.items():
        block.trim[corner] = trim_curve(temp, vdiff, transfer[1])
        block.line[corner] = line_curve(temp, vdiff)
        for name, curve in (("trim_err", block.trim[corner]), ("lin_err", block.line[corner])):
            printed = nominal[corner][name]
            if abs(np.abs(curve).max() - printed) > 1e-5 * max(1.0, printed):
                raise BuildError(f"{args.signoff}/spec/tempsweep/{corner}: {name} of the sweep is "
                                 f"{np.abs(curve).max():.6g} C, the post printed {printed:.6g} C; "
                                 f"is {args.transfer} the one that the run read?")
    return block


# Plots

def footer(figure, text):
    figure.text(0.01, 0.015, text, fontsize=7, color="0.35", ha="left", va="bottom")


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": COMMAND,
                                            "Description": f"Generated by {COMMAND}, do not edit"})
    log(f"wrote {path}")


def draw(block, pictures):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    pictures = Path(pictures)
    drawn = {}
    corners = [corner.name for corner in block.config.corners]

    # Plot V_diff at every corner
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0))
    for corner in corners:
        temp, vdiff = block.sweeps[corner]
        axes.plot(temp, 1e3 * vdiff, marker="o", markersize=3, label=corner)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("V_diff = V_P - V_N (mV)")
    axes.set_title(f"V_diff of the extracted block, {block.config.typical.vdd:g} V")
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    footer(figure, block.sources.signoff_label)
    drawn["vdiff"] = pictures / "datasheet_vdiff.png"
    save(figure, drawn["vdiff"])
    pyplot.close(figure)

    # Plot the error after a one-point trim and against the own line
    figure, (trimmed, own) = pyplot.subplots(1, 2, figsize=(9.0, 3.8), sharex=True)
    for corner in corners:
        temp, _ = block.sweeps[corner]
        trimmed.plot(temp, block.trim[corner], marker="o", markersize=3, label=corner)
        own.plot(temp, block.line[corner], marker="o", markersize=3, label=corner)
    trimmed.set_title("after a one-point trim at 27 C")
    own.set_title("against each corner's own line")
    trimmed.set_ylabel("error (C)")
    for axes in (trimmed, own):
        axes.set_xlabel("temperature (C)")
        axes.axhline(0.0, color="0.5", linewidth=0.8)
        axes.grid(alpha=0.3)
    trimmed.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    footer(figure, block.sources.signoff_label)
    drawn["error"] = pictures / "datasheet_error.png"
    save(figure, drawn["error"])
    pyplot.close(figure)

    # Plot the histograms of the run at tt
    figure, panels = pyplot.subplots(1, 3, figsize=(9.0, 3.4))
    for axes, (name, title) in zip(panels, (("lin_err", "against the own line"),
                                            ("trim_err", "after a one-point trim"),
                                            ("tf_err", "untrimmed"))):
        axes.hist(block.tt.column(name), bins=30, color="tab:blue", alpha=0.8)
        axes.set_title(title, fontsize=10)
        axes.set_xlabel(f"{name} (C)")
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("samples")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    footer(figure, f"{len(block.tt.rows)} samples at tt, commit {block.tt.commit}, {block.tt.date}: "
                   f"{block.tt.command}")
    drawn["mc"] = pictures / "datasheet_mc.png"
    save(figure, drawn["mc"])
    pyplot.close(figure)

    # Plot the corners run, or drop an old picture of it
    stale = pictures / "datasheet_mc_corners.png"
    if block.corners is None:
        if stale.exists():
            stale.unlink()
            log(f"removed {stale}, since no corners run is recorded")
        return drawn
    figure, panels = pyplot.subplots(1, 2, figsize=(9.0, 3.4))
    for axes, name in zip(panels, ("trim_err", "tf_err")):
        for corner in block.corners.corners:
            axes.hist(block.corners.column(name, corner), bins=30, histtype="step", label=corner)
        axes.set_xlabel(f"{name} (C)")
        axes.grid(alpha=0.3)
    panels[0].set_title("after a one-point trim", fontsize=10)
    panels[1].set_title("untrimmed", fontsize=10)
    panels[0].set_ylabel("samples")
    panels[0].legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    footer(figure, f"{len(block.corners.rows)} samples, commit {block.corners.commit}, {block.corners.date}: "
                   f"{block.corners.command}")
    drawn["corners"] = stale
    save(figure, stale)
    pyplot.close(figure)
    return drawn


# Sections

def share(values, bound):
    return f"{100.0 * float(np.mean(np.asarray(values) <= bound)):.1f} %"


def stats_cells(values):
    values = np.asarray(values, dtype=float)
    return [number(values.mean()), number(3.0 * values.std(ddof=1)), number(values.max())]


def run_text(record):
    took = f", {record.seconds} s" if record.seconds else ""
    return f"commit {record.commit}, {record.date}, `{record.command}`{took}"


def intro(block):
    config, sources = block.config, block.sources
    typical = config.typical
    temp, vdiff = block.sweeps[typical.name]
    highest = max(float(block.sweeps[corner.name][1].max()) for corner in config.corners)
    sign = ("negative at every corner" if highest < 0 else "positive at every corner"
            if min(float(block.sweeps[corner.name][1].min()) for corner in config.corners) > 0
            else "of both signs over the corners")
    idd = block.operating[typical.name]["idd"]
    vdd_values = [typical.vdd] + [value for row in config.rows for value in
                                  np.atleast_1d(row.at.get("vdd", [])).tolist()]
    ports = config.ports[BLOCK]
    if sorted(ports) != sorted(PINS):
        raise BuildError(f"{config.path}: ports of {BLOCK} are {ports}, the pin table knows {list(PINS)}")
    functions = {
        "vdd": f"{volts(typical.vdd)} V ({volts(min(vdd_values))} V to {volts(max(vdd_values))} V)",
        "vss": "ground and substrate",
        "vp": "output of the PTAT core, V_P",
        "vn": "output of the CTAT core, V_N",
        "iout": f"sinks a copy of the reference current, {number(block.operating[typical.name]['iout'])} nA at "
                f"{typical.name} and {typical.temp:g} C",
    }
    v0, slope = block.transfer
    lines = [
        f"<!-- Generated by {COMMAND} at commit {sources.commit} on {datetime.date.today().isoformat()}, "
        f"do not edit. make datasheet runs sign-off and writes it again. -->",
        "",
        f"# {BLOCK} temperature sensor",
        "",
        f"{BLOCK} is an all-MOS subthreshold temperature sensor for sky130. A resistorless beta multiplier biases a "
        "CTAT core, whose output V_N sits above vss, and a PTAT core, whose output V_P sits below an on-block rail, "
        "so that the reading V_diff = V_P - V_N does not follow the supply. After extraction, V_diff is "
        f"{sign} from {temp[0]:g} C to {temp[-1]:g} C and rises {number(block.nominal[typical.name]['slope'])} "
        f"mV/C at {typical.name}, from {number(1e3 * vdiff[0])} mV at {temp[0]:g} C to {number(1e3 * vdiff[-1])} "
        f"mV at {temp[-1]:g} C. The block "
        f"draws {number(idd)} nA from {typical.vdd:g} V at {typical.name} and {typical.temp:g} C "
        f"({number(idd * typical.vdd)} nW).",
        "",
        "You convert V_diff with an ADC and read the temperature through the published transfer function "
        f"T = 27 C + (V_diff - tf_v0) / tf_s, with tf_v0 = {number(1e3 * v0)} mV and tf_s = "
        f"{number(1e3 * slope)} mV/C (`blocks/tsense/transfer.spice`, fitted to the extracted block at "
        f"{typical.name} and {typical.vdd:g} V). Each part must be trimmed once, at 27 C, to reach the accuracy "
        "given below.",
        "",
        *markdown_table(["pin", "direction", "function"], [[pin, PINS[pin], functions[pin]] for pin in ports]),
        "",
    ]
    return lines


def runs_section(block):
    sources, report = block.sources, block.sources.report
    checks = ", ".join(f"{name} {check.get('status', 'unknown')}" for name, check in report["checks"].items())
    changed = len(sources.changes)
    commit = sources.commit + (f" with {changed} {'file' if changed == 1 else 'files'} changed in the working tree"
                               if changed else "")
    measured = sum(len(values) for values in block.schematic.values.values())
    rows = [
        ["sign-off", commit, sources.signoff_date, f"`{sources.signoff_command}`",
         f"SIGNOFF {report['verdict']} ({checks})"],
        ["schematic", commit, sources.schematic_date, f"`{sources.schematic_command}`",
         f"{measured} values of {len(block.schematic.values)} rows at {block.config.typical.name}"],
        ["Monte Carlo at tt", block.tt.commit, block.tt.date, f"`{block.tt.command}`",
         f"{len(block.tt.rows)} samples" + (f", seeds {block.tt.seeds}" if block.tt.seeds else "")
         + (f", {block.tt.seconds} s" if block.tt.seconds else "")],
    ]
    if block.corners is not None:
        rows.append(["Monte Carlo at every corner", block.corners.commit, block.corners.date,
                     f"`{block.corners.command}`", f"{len(block.corners.rows)} samples"
                     + (f", seeds {block.corners.seeds}" if block.corners.seeds else "")
                     + (f", {block.corners.seconds} s" if block.corners.seconds else "")])
    else:
        rows.append(["Monte Carlo at every corner", "none", "none", "`make mc-corners`", "not recorded"])
    return [
        "## Runs",
        "",
        "Every figure below is read from the output of one of these runs. The sign-off run judges the extracted "
        "netlist, and the schematic run takes the rows of the same benches at tt on the schematic.",
        "",
        *markdown_table(["run", "commit", "date", "command", "result"], rows),
        "",
    ]


def spec_section(block):
    rows = [row for row in block.config.rows if not row.stretch] + [row for row in block.config.rows if row.stretch]
    cells = [spec_cells(row, block.signoff, block.schematic, block.signoff.folder, block.config) for row in rows]
    missed = [cell["name"] for cell in cells if cell["status"].startswith("not met")]
    return [
        "## Specification",
        "",
        "Every row holds at each of its corners and conditions, on the extracted netlist. The binding rows come "
        "first and the stretch rows, which gate nothing, after them. Where a row has several values at tt, the "
        "tt cells give the worst (for a row with no limit, the greatest) with its condition. Least and greatest "
        "are over every corner, condition and sample of the sign-off run. The mismatch columns are over the "
        "sign-off run's samples at tt of the row's bench at the row's conditions, with the count of samples in "
        "parentheses, and 3σ is three times the sample standard deviation.",
        "",
        *markdown_table(SPEC_HEADER, [[cell[key] for key in SPEC_KEYS] for cell in cells]),
        "",
        ("Every binding row is met." if not missed else f"Rows not met: {', '.join(missed)}."),
        "",
    ]


def corners_trim(block):
    """The worst sample after a trim over the run at every corner, as a sentence."""
    worst = {corner: float(block.corners.column("trim_err", corner).max()) for corner in block.corners.corners}
    name = max(worst, key=worst.get)
    count = len(block.corners.column("trim_err", name))
    return (f" Over the {count} samples at each corner, the worst is {number(worst[name], 2)} C ({name}), and "
            f"{share(block.corners.column('trim_err'), mc.TRIM_GOAL)} of all {len(block.corners.rows)} samples "
            f"are within {mc.TRIM_GOAL:g} C.")


def accuracy_section(block):
    config, typical = block.config, block.config.typical
    others = [corner.name for corner in config.corners if corner.name != typical.name]
    lin_err = block.spread("lin_err")
    if len(lin_err) != 1:
        raise BuildError(f"{block.signoff.folder}: lin_err has {len(lin_err)} sample groups at tt, one expected")
    samples40 = lin_err[0].values
    means = [value.value for value in block.at("mc_yield", typical.name) if value.statistic]
    if len(means) != 1:
        raise BuildError(f"{block.signoff.folder}: mc_yield holds {len(means)} means at {typical.name}, one expected")
    mc_yield = means[0]
    slopes = [block.nominal[corner.name]["slope"] for corner in config.corners]
    within = tempsweep.WITHIN_LINEARITY

    # Own line
    own_rows = [[f"sign-off, {typical.name}", str(len(samples40)), f"{100.0 * mc_yield:.1f} %",
                 share(samples40, mc.PAPER), *stats_cells(samples40)],
                [f"Monte Carlo at {typical.name}", str(len(block.tt.rows)),
                 f"{100.0 * block.tt.column('within').mean():.1f} %", share(block.tt.column("lin_err"), mc.PAPER),
                 *stats_cells(block.tt.column("lin_err"))]]
    if block.corners is not None:
        for corner in block.corners.corners:
            own_rows.append([f"Monte Carlo at every corner, {corner}",
                             str(len(block.corners.column("lin_err", corner))),
                             f"{100.0 * block.corners.column('within', corner).mean():.1f} %",
                             share(block.corners.column("lin_err", corner), mc.PAPER),
                             *stats_cells(block.corners.column("lin_err", corner))])
    nominal_line = {corner: block.one("lin_err_corners", corner) for corner in (c.name for c in config.corners)}
    worst_line = max(nominal_line, key=nominal_line.get)

    # One-point trim
    trim_rows = []
    trim_corners = block.values("trim_err_corners")
    for corner in config.corners:
        samples = np.array([value.value for value in trim_corners if value.corner == corner.name])
        if len(samples) < 2:
            raise BuildError(f"{block.signoff.folder}: trim_err_corners has {len(samples)} samples at {corner.name}")
        row = [corner.name, number(block.nominal[corner.name]["trim_err"]), str(len(samples)),
               *stats_cells(samples), share(samples, mc.TRIM_GOAL)]
        if block.corners is not None:
            row += [*stats_cells(block.corners.column("trim_err", corner.name)),
                    share(block.corners.column("trim_err", corner.name), mc.TRIM_GOAL)]
        trim_rows.append(row)
    worst_trim = {corner.name: max(value.value for value in trim_corners if value.corner == corner.name)
                  for corner in config.corners}
    worst_corner = max(worst_trim, key=worst_trim.get)
    trim_header = ["corner", "nominal (C)", "samples", "mean (C)", "3σ (C)", "greatest (C)", "within 1 C"]
    count = len(block.corners.column("trim_err", typical.name)) if block.corners is not None else 0
    if block.corners is not None:
        trim_header += [f"{count} samples: {name}" for name in trim_header[3:]]
    tt_trim = block.tt.column("trim_err")

    # Untrimmed, with the samples that the sign-off run drew at each corner
    untrimmed = {corner: block.nominal[corner]["tf_err"] for corner in others}
    abs_err = np.array([value.value for value in block.values("mc_abs_err")])
    tf_err = block.tt.column("tf_err")
    untrimmed_rows, untrimmed_worst = [], {}
    for corner in config.corners:
        spreads = mismatch(config.row("tf_err"), block.signoff.folder, config, corner)
        row = [corner.name, number(block.nominal[corner.name]["tf_err"])]
        if len(spreads) == 1:
            untrimmed_worst[corner.name] = float(spreads[0].values.max())
            row += [str(len(spreads[0].values)), *stats_cells(spreads[0].values)]
        else:
            row += [NOT_RUN] * 4
        if block.corners is not None:
            row += stats_cells(block.corners.column("tf_err", corner.name))
        untrimmed_rows.append(row)
    untrimmed_header = ["corner", "nominal (C)", "samples", "mean (C)", "3σ (C)", "greatest (C)"]
    if block.corners is not None:
        untrimmed_header += [f"{count} samples: {name}" for name in untrimmed_header[3:]]
    sampled = ""
    worst_others = [untrimmed_worst[corner] for corner in others if corner in untrimmed_worst]
    if worst_others:
        sampled = (f", and the worst of the sign-off run's samples at each of them by {min(worst_others):.0f} C to "
                   f"{max(worst_others):.0f} C")

    lines = [
        "## Accuracy",
        "",
        f"{BLOCK} is a one-point-trim sensor. Read through the published transfer function without a trim, the "
        f"process corners are off by {untrimmed[min(untrimmed, key=untrimmed.get)]:.0f} C to "
        f"{untrimmed[max(untrimmed, key=untrimmed.get)]:.0f} C without mismatch{sampled}. V_diff moves with the "
        f"process, but its slope spreads only {number(min(slopes))} to {number(max(slopes))} mV/C over the corners "
        f"and {number(block.tt.column('slope').min())} to {number(block.tt.column('slope').max())} mV/C over the "
        f"{len(block.tt.rows)} samples at {typical.name}, so one trim at 27 C removes most of the error. After "
        f"the trim, the worst of the sign-off run's samples is {number(worst_trim[typical.name], 2)} C at "
        f"{typical.name} and {number(worst_trim[worst_corner], 2)} C at {worst_corner}, the worst corner, and the "
        f"worst of the {len(tt_trim)} samples at {typical.name} is {number(tt_trim.max(), 2)} C."
        + (corners_trim(block) if block.corners is not None else ""),
        "",
        "### Against the own line",
        "",
        "The deviation of V_diff from its own best-fit line (lin_err) is the accuracy of a part that is "
        "calibrated at two or more temperatures. It is taken at the 12.5 C steps of the tempsweep bench from -40 C "
        "to 85 C, and is larger between them. mc_yield counts the samples within "
        f"{within:g} C of their own line, and the paper's figure is {mc.PAPER:g} C.",
        "",
        *markdown_table(["run", "samples", f"mc_yield (within {within:g} C)", f"within {mc.PAPER:g} C",
                         "mean (C)", "3σ (C)", "greatest (C)"], own_rows),
        "",
        f"Without mismatch, lin_err is {number(nominal_line[typical.name])} C at {typical.name} and at most "
        f"{number(nominal_line[worst_line])} C ({worst_line})."
        + ("" if block.corners is not None else f" The run of {len(block.tt.rows)} samples at each of the "
           f"{len(config.corners)} corners (`make mc-corners`) is not recorded, so the other corners rest on the "
           "sign-off run's samples."),
        "",
        "### After a one-point trim at 27 C",
        "",
        "To trim a part, you read V_diff once at a known temperature near 27 C and keep its offset from the "
        "published line. The temperature is then T = 27 C + (V_diff - V_diff,27) / tf_s, with the published "
        "slope tf_s. The table gives trim_err, the largest error of this reading from -40 C to 85 C, without "
        "mismatch and over the samples of rows trim_err_mc and trim_err_corners of the sign-off run"
        + (f" and of the run of {count} samples at each corner." if block.corners is not None else "."),
        "",
        *markdown_table(trim_header, trim_rows),
        "",
        f"Over the {len(tt_trim)} samples at {typical.name}, trim_err has a mean of {number(tt_trim.mean())} C, "
        f"a 3σ of {number(3.0 * tt_trim.std(ddof=1))} C and a greatest value of {number(tt_trim.max())} C, and "
        f"{share(tt_trim, mc.TRIM_GOAL)} of the samples are within {mc.TRIM_GOAL:g} C.",
        "",
        "### Untrimmed",
        "",
        "Read through the published transfer function with no trim, the largest error from -40 C to 85 C "
        "(tf_err) is, without mismatch and over the samples at each corner:",
        "",
        *markdown_table(untrimmed_header, untrimmed_rows),
        "",
        f"Under mismatch at {typical.name}, the sign-off run's {len(abs_err)} samples (mc_abs_err) read "
        f"{number(abs_err.min())} C to {number(abs_err.max())} C off, and the {len(tf_err)} samples of the "
        f"Monte Carlo run have a mean of {number(tf_err.mean())} C, a 3σ of {number(3.0 * tf_err.std(ddof=1))} C "
        f"and a greatest value of {number(tf_err.max())} C.",
        "",
    ]
    return lines


def power_section(block):
    config, typical = block.config, block.config.typical
    rows = []
    for corner in config.corners:
        idd = block.operating[corner.name]["idd"]
        largest = block.one("idd_max", corner.name)
        rows.append([corner.name, number(idd), number(idd * corner.vdd), number(largest),
                     number(largest * corner.vdd)])
    worst = max(config.corners, key=lambda corner: block.one("idd_max", corner.name) * corner.vdd)
    spread = block.spread("idd_mc")
    if len(spread) != 1:
        raise BuildError(f"{block.signoff.folder}: idd_mc has {len(spread)} sample groups, one expected")
    largest = block.one("idd_max", worst.name)
    return [
        "## Supply current and power",
        "",
        f"The power is the supply current times the corner's supply of {typical.vdd:g} V. At {typical.name} and "
        f"{typical.temp:g} C the block draws {number(block.operating[typical.name]['idd'])} nA "
        f"({number(block.operating[typical.name]['idd'] * typical.vdd)} nW), and the most it draws is "
        f"{number(largest)} nA ({number(largest * worst.vdd)} nW) at {worst.name}, over -40 C to 85 C.",
        "",
        *markdown_table(["corner", f"idd at {typical.temp:g} C (nA)", "power (nW)", "idd, largest over -40 C to "
                         "85 C (nA)", "power (nW)"], rows),
        "",
        f"Under mismatch at {typical.name} and {typical.temp:g} C, the supply current has a mean of "
        f"{number(spread[0].mean)} nA and a 3σ of {number(spread[0].three_sigma)} nA over "
        f"{len(spread[0].values)} samples (row idd_mc).",
        "",
    ]


def supply_section(block):
    config, typical = block.config, block.config.typical
    bound = config.row("supply_sens_max").high
    values = {corner.name: block.one("supply_sens", corner.name) for corner in config.corners}
    worst = max(values, key=values.get)
    spread = block.spread("supply_sens_mc")
    if len(spread) != 1:
        raise BuildError(f"{block.signoff.folder}: supply_sens_mc has {len(spread)} sample groups, one expected")
    return [
        "## Supply sensitivity",
        "",
        f"The supply sensitivity is the change of the temperature reading from 1.6 V to 2.0 V at 27 C, per volt. "
        f"It is {number(values[typical.name])} C/V at {typical.name} and at most {number(values[worst])} C/V "
        f"({worst}), against the {bound:g} C/V of row supply_sens_max. A supply that moves by 0.1 V at 27 C "
        f"therefore moves the reading by at most {number(0.1 * values[worst], 2)} C. The sensitivity grows with "
        "temperature.",
        "",
        *markdown_table(["corner", "supply sensitivity (C/V)"], [[name, number(value)] for name, value
                                                                  in values.items()]),
        "",
        f"Under mismatch at {typical.name}, it has a mean of {number(spread[0].mean)} C/V and a 3σ of "
        f"{number(spread[0].three_sigma)} C/V over {len(spread[0].values)} samples (row supply_sens_mc).",
        "",
    ]


def startup_section(block):
    config = block.config
    names = [row.name for row in config.rows if row.bench == "startup"]
    rows = []
    for name in names:
        row = config.row(name)
        found = worst(row, block.values(name))
        rows.append([name, row.description, limit_text(row), row.unit, number(found.value), where_text(found)])
    vdiff = worst(config.row("startup_vdiff"), block.values("startup_vdiff"))
    settle = worst(config.row("startup"), block.values("startup"))
    return [
        "## Start-up",
        "",
        "The start-up bench ramps the supply from 0 V in 100 us, and releases the reference from its zero-current "
        "state with the supply held. settle_err is the largest departure of the reference current from its ON "
        "value from 2 ms to 10 ms after the start, and vdiff_settle the largest departure of V_diff from its ON "
        f"value in the same window, in C through the published slope. At -40 C the current is within "
        f"{number(settle.value)} % ({where_text(settle)}) and V_diff within {number(vdiff.value)} C "
        f"({where_text(vdiff)}) of their final values at every corner, so a reading taken 2 ms after the start "
        "of a 100 us supply ramp is valid. A slower supply ramp fails this: the start-up branch then lets go "
        "before the loop holds, and the reference takes longer to settle, the longer the ramp.",
        "",
        *markdown_table(["row", "description", "limit", "unit", "worst", "where"], rows),
        "",
    ]


def area_section(block):
    row = block.config.row("area")
    area = block.values("area")[0].value
    figures = block.sources.report.get("figures", {})
    reference = figures.get("tsense_ref.area_um2")
    wiring = figures.get(f"{BLOCK}.wiring_fF")
    text = f"The block takes {number(area)} um2 (bounding box), against the {row.high:g} um2 of row area."
    if reference is not None:
        text += f" The reference tsense_ref, placed inside it, takes {number(reference)} um2."
    if wiring is not None:
        text += f" Extraction finds {number(wiring)} fF of wiring capacitance in the block."
    return ["## Area", "", text, ""]


def pictures_section(block, drawn, out):
    def link(key):
        return os.path.relpath(drawn[key], Path(out).parent)

    lines = [
        "## Plots",
        "",
        f"V_diff of the extracted block at every corner ({block.sources.signoff_label}):",
        "",
        f"![V_diff against temperature at every corner]({link('vdiff')})",
        "",
        "Error of the reading against temperature at every corner, after a one-point trim at 27 C through the "
        "published slope, and against each corner's own best-fit line (the same run):",
        "",
        f"![Error against temperature]({link('error')})",
        "",
        f"lin_err, trim_err and tf_err of the {len(block.tt.rows)} samples at tt (Monte Carlo run, "
        f"{run_text(block.tt)}):",
        "",
        f"![Histograms of the Monte Carlo run at tt]({link('mc')})",
        "",
    ]
    if "corners" in drawn:
        lines += [f"trim_err and tf_err at every corner (Monte Carlo run, {run_text(block.corners)}):", "",
                  f"![Histograms of the Monte Carlo run at every corner]({link('corners')})", ""]
    return lines


def write(block, out, pictures):
    drawn = draw(block, pictures)
    lines = [*intro(block), *runs_section(block), *spec_section(block), *accuracy_section(block),
             *power_section(block), *supply_section(block), *startup_section(block), *area_section(block),
             *pictures_section(block, drawn, out)]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines).rstrip() + "\n")
    log(f"wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write the datasheet of tsense and its plots")
    parser.add_argument("--config", default=CONFIG, help="signoff configuration (default %(default)s)")
    parser.add_argument("--signoff", default=SIGNOFF_RUN, help="sign-off output folder (default %(default)s)")
    parser.add_argument("--schematic", default=SCHEMATIC_RUN,
                        help="output folder of the schematic run at tt (default %(default)s)")
    parser.add_argument("--mc", default=MC_TT, help="Monte Carlo record at tt (default %(default)s)")
    parser.add_argument("--mc-corners", default=MC_CORNERS,
                        help="Monte Carlo record at every corner, if made (default %(default)s)")
    parser.add_argument("--transfer", default=str(TRANSFER), help="published transfer function")
    parser.add_argument("--out", default=DATASHEET, help="datasheet to write (default %(default)s)")
    parser.add_argument("--pictures", default=PICTURES, help="folder of the plots (default %(default)s)")
    parser.add_argument("--signoff-command", default=SIGNOFF_COMMAND, help="command of the sign-off run")
    parser.add_argument("--schematic-command", default=SCHEMATIC_COMMAND, help="command of the schematic run")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)

    try:
        config = read_config(args.config)
        block = read_block(args, config)
        write(block, args.out, args.pictures)
    except BuildError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
