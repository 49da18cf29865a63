"""Layout of the CTAT and PTAT cores"""

import math
import sys
from pathlib import Path

# Let the script run from a checkout that is not installed
ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import klayout.db as db

from hyatherm import BuildError, draw, kit, schematic
from hyatherm.primitives import ring, row
from hyatherm.rules import rings

SIZING = ROOT / "blocks/tsense/sizing.json"
GDS = ROOT / "build/gds"
NETLIST = ROOT / "build/netlist"
MARGIN = 0.6

# Split both diodes of the pair in halves. Halves of only one of them fall in another model bin than the whole
# device and move V_diff by about 21 mV at tt. With both split, V_P and V_N move alike and V_diff by 2.2 mV at most.
GROUP = ("B", "D", "D", "B")

# Round each part to 10 nm, because Magic's generator draws W on that grid. LVS merges the parts within 1 %.
DEVICE_GRID = 0.01
SPLIT_TOLERANCE = 0.005

# Each outline leaves room for a well that abuts the cell, and 1.5 um past the PTAT core's n-well, which sits on
# the rail
CORES = {
    "ctat": {
        "top": "tsense_ctat", "model": "nfet_01v8", "ring": "p", "implant": "nsdm", "rail": "vss", "clearance": 0.5,
        "ports": ["vdd", "vss", "xn", "vn"], "tracks": ["midn", "xn", "vn", "vss", "vdd"],
        "devices": {"Mna": ("vdd", "vn", "xn"), "Mnb": ("xn", "xn", "midn"), "Mnc": ("midn", "xn", "vss"),
                    "Mnd": ("vn", "vn", "midn")},
        "pair": {"B": "Mnb", "D": "Mnd"}, "ends": ("Mna", "Mnc"),
    },
    "ptat": {
        "top": "tsense_ptat", "model": "pfet_01v8", "ring": "n", "implant": "psdm", "rail": "rail", "clearance": 1.5,
        "ports": ["rail", "vss", "xp", "vp"], "tracks": ["midp", "xp", "vp", "rail", "vss"],
        "devices": {"Mpa": ("vss", "vp", "xp"), "Mpb": ("xp", "xp", "midp"), "Mpc": ("midp", "xp", "rail"),
                    "Mpd": ("vp", "vp", "midp")},
        "pair": {"B": "Mpb", "D": "Mpd"}, "ends": ("Mpa", "Mpc"),
    },
}


def log(message):
    print(f"cores: {message}", flush=True)


def check(devices, core):
    """The sizes of one core's devices, refused if the sizing does not give them as single devices."""
    sizes = {}
    for key in core["devices"]:
        if key not in devices:
            raise BuildError(f"the cores' sizing lacks {key}")
        device = devices[key]
        if missing := [field for field in ("model", "w", "l") if field not in device]:
            raise BuildError(f"{key} in the cores' sizing lacks {', '.join(missing)}")
        if device["model"] != core["model"]:
            raise BuildError(f"{key} is a {device['model']} in the sizing, but its core is drawn in {core['model']}")
        if device.get("mult", 1) != 1 or "segments" in device:
            raise BuildError(f"{key} is drawn as one device, but the sizing gives it mult or segments")
        sizes[key] = {"model": device["model"], "w": float(device["w"]), "l": float(device["l"])}
    return sizes


def parts(sizes, core):
    """The row's devices: the outer devices at the ends and the pair in GROUP order between two dummies."""
    def part(key, count, index):
        whole = sizes[key]["w"]
        w = round(math.floor(whole / count / DEVICE_GRID + 0.5 + 1e-9) * DEVICE_GRID, 6)
        if abs(w * count - whole) > SPLIT_TOLERANCE * whole:
            raise BuildError(f"{key} of W {whole:g} um does not split into {count} parts of W {w:g} um")
        drain, gate, source = core["devices"][key]
        name = f"{key}_{index}" if count > 1 else key
        return sizes[key] | {"name": name, "w": w, "drain": drain, "gate": gate, "source": source}

    seen = dict.fromkeys(GROUP, 0)
    group = []
    for letter in GROUP:
        seen[letter] += 1
        group.append(part(core["pair"][letter], GROUP.count(letter), seen[letter]))
    first, last = core["ends"]
    dummies = [{key: group[index][key] for key in ("model", "w", "l")} | {"name": f"dummy_{side}", "dummy": True}
               for index, side in ((0, "left"), (-1, "right"))]
    return [part(first, 1, 1), dummies[0], *group, dummies[1], part(last, 1, 1)]


def row_params(devices, core):
    return {"name": f"{core['top']}_row", "rail": core["rail"], "tracks": core["tracks"],
            "devices": parts(check(devices, core), core)}


def draw_core(layout, devices, core):
    params = row_params(devices, core)
    top = layout.create_cell(core["top"])
    cell = row.draw(layout, params)
    rings.tag(top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans())), "pair")

    # Close the tap ring around the row and fill its inside with the devices' implant
    extent = cell.dbbox()
    box = [kit.snap(value) for value in (extent.left - MARGIN, extent.bottom - MARGIN, extent.right + MARGIN,
                                         extent.top + MARGIN)]
    settings = {"name": f"{core['top']}_{core['ring']}ring", "kind": core["ring"], "box": box, "net": core["rail"]}
    top.insert(db.DCellInstArray(ring.draw(layout, settings).cell_index(), db.DTrans()))
    for piece in ring.fills(settings):
        draw.rect(top, core["implant"], *piece)

    # Mark the outline, clear of the ring and its well
    outline = top.dbbox().enlarged(core["clearance"], core["clearance"])
    draw.fill(top, "boundary", outline)

    # Run each port's track out to the left edge and tie the ring to its own
    for net in core["ports"]:
        track = draw.port(cell, net, None, "met2")
        draw.rect(top, "met2", outline.left, track.bottom, track.right, track.top)
        draw.label(top, "met2", net, outline.left + 0.3, track.center().y)
    draw.via(top, "via1", box[0] - ring.WIDTH / 2, draw.port(cell, core["rail"], None, "met2").center().y)
    return top


def draw_ctat(layout, devices):
    return draw_core(layout, devices, CORES["ctat"])


def draw_ptat(layout, devices):
    return draw_core(layout, devices, CORES["ptat"])


def netlist(devices, core):
    """The schematic view of one core, each device whole."""
    sizes = check(devices, core)
    lines = [f".subckt {core['top']} {' '.join(core['ports'])}"]
    for key, (drain, gate, source) in core["devices"].items():
        size = sizes[key]
        lines.append(f"X{key} {drain} {gate} {source} {core['rail']} sky130_fd_pr__{size['model']} "
                     f"L={size['l']:g} W={size['w']:g} nf=1 m=1")
    return "\n".join(lines + [".ends"]) + "\n"


def load_sizing(path=SIZING):
    return schematic.section(schematic.load_sizing(path), "cores")["devices"]


def build(devices, name, gds_folder=GDS, netlist_folder=NETLIST):
    core = CORES[name]
    layout = draw.new_layout()
    top = draw_core(layout, devices, core)

    # Write the layout and the schematic view apart
    gds = draw.write(top, Path(gds_folder) / f"{core['top']}.gds")
    spice = Path(netlist_folder) / f"{core['top']}.spice"
    spice.parent.mkdir(parents=True, exist_ok=True)
    spice.write_text(f"* {core['top']}: schematic view written by blocks/tsense/cores.py\n" + netlist(devices, core))
    box = top.dbbox()
    log(f"wrote {gds} ({box.width():.2f} x {box.height():.2f} um) and {spice.name}")
    return gds, spice


def main():
    try:
        kit.kit_folder()
        kit.tool("magic")
        devices = load_sizing()
        for name in CORES:
            build(devices, name)
    except BuildError as error:
        print(f"cores: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
