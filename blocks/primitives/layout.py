"""Test instances of the primitives"""

import importlib.util
import sys
from pathlib import Path

# Let the script run from a checkout that is not installed
ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from hyatherm import BuildError, draw, kit

# Let the instance scripts import common
sys.path.insert(0, str(Path(__file__).resolve().parent))

HERE = ROOT / "blocks/primitives"
GDS = ROOT / "build/gds"
NETLIST = ROOT / "build/netlist"
CELLS = ["prim_mirror", "prim_stack", "prim_nring", "prim_pring", "prim_pair", "prim_mim", "prim_xres", "prim_pnp8"]


def log(message):
    print(f"primitives: {message}", flush=True)


def instance(name):
    """The script of one test instance, which gives draw_cell(layout) and netlist()."""
    path = kit.existing(HERE / f"{name}.py", "test instance")
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def build(name, gds_folder=GDS, netlist_folder=NETLIST):
    module = instance(name)
    layout = draw.new_layout()
    top = module.draw_cell(layout)
    if top.name != name:
        raise BuildError(f"{name}.py drew a top cell named {top.name}")

    # Write the layout and the schematic view apart
    gds = Path(gds_folder) / f"{name}.gds"
    draw.write(top, gds)
    spice = Path(netlist_folder) / f"{name}.spice"
    spice.parent.mkdir(parents=True, exist_ok=True)
    spice.write_text(f"* {name}: schematic view written by blocks/primitives/layout.py\n" + module.netlist())
    box = top.dbbox()
    log(f"wrote {gds.relative_to(ROOT) if gds.is_relative_to(ROOT) else gds} "
        f"({box.width():.2f} x {box.height():.2f} um) and its netlist")
    return gds, spice


def main(names):
    try:
        kit.kit_folder()
        kit.tool("magic")
        for name in names or CELLS:
            if name not in CELLS:
                raise BuildError(f"{name} is not a test instance of the primitives ({', '.join(CELLS)})")
            build(name)
    except BuildError as error:
        print(f"primitives: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
