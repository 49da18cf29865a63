"""sky130 layers, rules and paths"""

import math
import os
import shutil
from pathlib import Path

from hyatherm import BuildError

ROOT = Path(__file__).resolve().parent.parent
KIT = "sky130A"

# GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "boundary": (235, 4),
}
LABEL_PURPOSE = 5
PIN_PURPOSE = 16
METALS = ("li", "met1", "met2", "met3", "met4")
CUTS = {"mcon": ("li", "met1"), "via1": ("met1", "met2"), "via2": ("met2", "met3")}

# Rules in um and um2, the few that the drawing code relies on
GRID = 0.005
RULES = {
    "licon.size": 0.17,
    "mcon.size": 0.17,
    "via1.size": 0.15,
    "via2.size": 0.2,
    "tap.licon_enclosure": 0.12,
    "implant.tap_enclosure": 0.125,
    "nwell.tap_enclosure": 0.18,
    "met1.mcon_enclosure": 0.06,
    "via1.enclosure": 0.085,
    "via2.enclosure_below": 0.085,
    "via2.enclosure_above": 0.065,
    "li.area": 0.0561,
    "met3.area": 0.24,
}


def layer(name, purpose=None):
    number, datatype = LAYERS[name]
    return number, datatype if purpose is None else purpose


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BuildError("PDK_ROOT is not set")
    path = Path(root)
    if not path.is_dir():
        raise BuildError(f"PDK_ROOT {root} is not a folder")
    return path


def kit_folder(kit=KIT):
    path = pdk_root() / kit
    if not (path / "libs.tech").is_dir():
        raise BuildError(f"no kit {kit} under {pdk_root()}")
    return path


def magicrc(kit=KIT):
    return existing(kit_folder(kit) / "libs.tech" / "magic" / f"{kit}.magicrc", "Magic start-up file")


def existing(path, what="file"):
    path = Path(path)
    if not path.exists():
        raise BuildError(f"{what} {path} is missing")
    return path


def tool(name):
    found = shutil.which(name)
    if not found:
        raise BuildError(f"{name} is not on PATH")
    return found


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-9) * GRID, 6)
