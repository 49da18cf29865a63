"""Stamp sizes into xschem schematics and netlist them"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from hyatherm import BuildError, kit

ROOT = Path(__file__).resolve().parent.parent
STAMPED = ("W", "L", "nf", "mult")
_instance = re.compile(r"^C \{(?P<symbol>[^}]*)\} (?P<place>[-0-9. ]+) \{(?P<attributes>[^}]*)\}", re.M | re.S)


def load_sizing(path):
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"{path}: sizing file missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BuildError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None


def instance_sizes(sizing):
    """Map every schematic instance name to its W, L, nf and mult."""
    sizes = {}
    for key, device in sizing["devices"].items():
        values = {"W": device["w"], "L": device["l"], "nf": device.get("nf", 1), "mult": device.get("mult", 1)}
        units = device.get("instances", [key])
        if "segments" in device:
            names = [f"{unit}_{i}" for unit in units for i in range(1, device["segments"] + 1)]
        else:
            names = units
        for name in names:
            sizes[name] = values
    return sizes


def drawn_instances(text):
    names = []
    for match in _instance.finditer(text):
        found = re.search(r"(?:^|\s)name=(\S+)", match.group("attributes"))
        if found and "fet" in match.group("symbol"):
            names.append(found.group(1))
    return names


def check_counts(sizing, drawn):
    """Refuse a sizing whose segment counts or device names differ from the drawing."""
    for key, device in sizing["devices"].items():
        if "segments" in device:
            for unit in device.get("instances", [key]):
                count = sum(1 for name in drawn if re.fullmatch(rf"{re.escape(unit)}_\d+", name))
                if count != device["segments"]:
                    raise BuildError(f"{unit}: sizing has {device['segments']} segments, the schematic draws {count}")
    wanted = set(instance_sizes(sizing))
    missing = wanted - set(drawn)
    unsized = set(drawn) - wanted
    if missing:
        raise BuildError(f"sizing names instances the schematic does not draw: {', '.join(sorted(missing))}")
    if unsized:
        raise BuildError(f"schematic instances without a size: {', '.join(sorted(unsized))}")


def _format(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


def stamp_text(text, sizing):
    check_counts(sizing, drawn_instances(text))
    sizes = instance_sizes(sizing)

    def replace(match):
        attributes = match.group("attributes")
        found = re.search(r"(?:^|\s)name=(\S+)", attributes)
        if not found or found.group(1) not in sizes:
            return match.group(0)
        for key in STAMPED:
            value = _format(sizes[found.group(1)][key])
            attributes, count = re.subn(rf"(^|\s){key}=\S+", rf"\g<1>{key}={value}", attributes, count=1)
            if count == 0:
                attributes = attributes.rstrip("\n") + f"\n{key}={value}\n"
        return match.group(0).replace(match.group("attributes"), attributes)

    return _instance.sub(replace, text)


def section(sizing, name=None):
    """The sizing of one schematic: the file's own devices, or a named part such as "cores"."""
    if name is None:
        return sizing
    if name not in sizing or "devices" not in sizing[name]:
        raise BuildError(f"sizing has no part {name} with devices")
    return sizing[name]


def stamp(schematic, sizing_path, output=None, part=None):
    schematic = Path(schematic)
    text = stamp_text(schematic.read_text(), section(load_sizing(sizing_path), part))
    Path(output or schematic).write_text(text)


def netlist(schematic, out_dir):
    """Netlist a schematic with xschem into out_dir/NAME.spice."""
    if shutil.which("xschem") is None:
        raise BuildError("xschem is not on PATH")
    kit.existing(kit.kit_folder() / "libs.tech" / "xschem", "xschem library")
    schematic = Path(schematic).resolve()
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    home = tempfile.mkdtemp(prefix="xschem-home-")
    (Path(home) / ".xschem").mkdir()
    env = dict(os.environ, HOME=home)
    command = ["xschem", "--rcfile", str(ROOT / "xschemrc"), "-n", "-s", "-q", "-x", "-o", str(out_dir), str(schematic)]
    done = subprocess.run(command, env=env, capture_output=True, text=True, timeout=120)
    shutil.rmtree(home, ignore_errors=True)
    target = out_dir / (schematic.stem + ".spice")
    if done.returncode != 0 or not target.is_file():
        raise BuildError(f"xschem could not netlist {schematic.name}: {done.stderr.strip()[:200]}")
    text = target.read_text()
    if f".subckt {schematic.stem}" not in text:
        raise BuildError(f"{target}: no .subckt {schematic.stem}")
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hyatherm.schematic")
    commands = parser.add_subparsers(dest="command", required=True)
    stamp_parser = commands.add_parser("stamp")
    stamp_parser.add_argument("schematic")
    stamp_parser.add_argument("sizing")
    stamp_parser.add_argument("--part", help="stamp from this part of the sizing (cores) instead of its devices")
    netlist_parser = commands.add_parser("netlist")
    netlist_parser.add_argument("schematic")
    netlist_parser.add_argument("out_dir")
    args = parser.parse_args(argv)
    try:
        if args.command == "stamp":
            stamp(args.schematic, args.sizing, part=args.part)
            print(f"stamped {args.schematic} from {args.sizing}")
        else:
            print(f"wrote {netlist(args.schematic, args.out_dir)}")
    except BuildError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
