"""Layout of the reference tsense_ref"""

import math
import re
import sys
from pathlib import Path

# Let the script run from a checkout that is not installed
ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import klayout.db as db

from hyatherm import BuildError, draw, kit, schematic
from hyatherm.primitives import mirror, ring, stack

SIZING = ROOT / "blocks/tsense/sizing.json"
NETLIST = ROOT / "build/netlist/tsense_ref.spice"
OUTPUT = ROOT / "build/gds/tsense_ref.gds"
TOP = "tsense_ref"
PMOS_MIRROR = ("Mp1", "Mp2", "Mp3", "Mpx")
PMOS_DRAINS = {"Mp1": "vng", "Mp2": "vpg", "Mp3": "vg", "Mpx": "x"}
PMOS_TRACKS = ["vpg", "vng", "vg", "x"]
NMOS_TRACKS = ["vng", "vpg", "s", "iout", "x", "vg"]
KNOWN = {"Mp", "Mn1", "Mn2", "Mout", "Mn3", "Mn4", "Mnl", "Mk1", "Mk2", "Mc"}

MARGIN = 0.6
GAP = 0.6
WELL_GAP = 1.0
OVERLAP = 0.1
TRUNK = 0.4
TRUNK_SPACING = 1.0


def log(message):
    print(f"ref_layout: {message}", flush=True)


# Sizes

def sizing_from_netlist(text):
    """The devices of a sizing file, read back from a schematic netlist."""
    text = re.sub(r"\n\+", " ", text)
    devices = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0].upper() != "X":
            continue
        model = next((word for word in words[1:] if "fet" in word and "=" not in word), None)
        if not model:
            continue
        values = {key.lower(): value for key, value in re.findall(r"(\w+)=('[^']*'|\S+)", line)}
        name = words[0][1:]
        entry = {"model": model.replace("sky130_fd_pr__", ""), "w": float(values["w"]), "l": float(values["l"]),
                 "mult": int(float(values.get("m", 1)))}
        segment = re.fullmatch(r"(\w+?)_(\d+)", name)
        if name in PMOS_MIRROR:
            devices.setdefault("Mp", dict(entry, instances=[]))["instances"].append(name)
        elif segment:
            entry.pop("mult")
            devices.setdefault(segment.group(1), dict(entry, segments=0))["segments"] += 1
        else:
            devices[name] = entry
    return devices


def schematic_instances(text):
    text = re.sub(r"\n\+", " ", text)
    return [line.split()[0][1:] for line in text.splitlines() if line[:1].upper() == "X"]


def load_sizing():
    if SIZING.is_file():
        log(f"sizes from {SIZING.relative_to(ROOT)}")
        return schematic.load_sizing(SIZING)["devices"]
    kit.existing(NETLIST, "schematic netlist")
    log(f"sizes from {NETLIST.relative_to(ROOT)}, as {SIZING.relative_to(ROOT)} is not written yet")
    return sizing_from_netlist(NETLIST.read_text())


def instances(devices):
    names = list(devices["Mp"].get("instances", PMOS_MIRROR))
    for key, device in devices.items():
        if key != "Mp":
            names += [f"{key}_{k}" for k in range(1, device["segments"] + 1)] if "segments" in device else [key]
    return names


def check(devices):
    """Refuse a sizing or a schematic that holds a device with no place in this layout."""
    if strange := sorted(set(devices) - KNOWN):
        raise BuildError(f"the sizing holds {', '.join(strange)}, which the layout does not place")
    if missing := sorted(KNOWN - {"Mc"} - set(devices)):
        raise BuildError(f"the sizing lacks {', '.join(missing)}")
    if NETLIST.is_file():
        drawn = set(instances(devices))
        if missing := [name for name in schematic_instances(NETLIST.read_text()) if name not in drawn]:
            raise BuildError(f"the schematic holds {', '.join(missing)}, which the layout does not place")


def same_unit(devices, keys):
    first = devices[keys[0]]
    for key in keys[1:]:
        if (devices[key]["model"], devices[key]["w"], devices[key]["l"]) != (first["model"], first["w"], first["l"]):
            raise BuildError(f"{key} differs from {keys[0]} in model, w or l, but they share one row of units")
    return first


def split(width, unit):
    """(count, width) of equal parallel units, each about unit wide and on the kit's grid."""
    least = max(1, math.ceil(width / unit - 1e-9))
    for count in range(least, least + 8):
        if abs(kit.snap(width / count) * count - width) < 1e-6:
            return count, kit.snap(width / count)
    return 1, width


# Primitive parameters

def plan(devices):
    pmos, nmos = devices["Mp"], same_unit(devices, ["Mn1", "Mn2", "Mout"])
    kick, load = same_unit(devices, ["Mk1", "Mk2"]), devices["Mnl"]

    def size(device):
        return {"model": device["model"], "w": device["w"], "l": device["l"]}

    def unit(key, drain, source, name=None):
        return {"name": name or key, "count": devices[key].get("mult", 1), "drain": drain, "source": source}

    parts = {
        "pmirror": size(pmos) | {"gate": "vpg", "rail": "vdd", "tracks": PMOS_TRACKS,
                                 "units": [unit("Mp", PMOS_DRAINS[name], "vdd", name) for name in pmos.get("instances", PMOS_MIRROR)]},
        "kick": size(kick) | {"gate": "x", "rail": "vdd", "tracks": PMOS_TRACKS, "dummies": 0,
                              "units": [unit("Mk1", "vng", "vdd"), unit("Mk2", "vg", "vdd")]},
        "nmirror": size(nmos) | {"gate": "vng", "rail": "vss", "tracks": NMOS_TRACKS,
                                 "units": [unit("Mn1", "vng", "vss"), unit("Mn2", "vpg", "s"), unit("Mout", "iout", "vss")]},
        "load": size(load) | {"gate": "vpg", "rail": "vss", "tracks": NMOS_TRACKS, "dummies": 1,
                              "units": [unit("Mnl", "x", "vg")]},
        "mn3": size(devices["Mn3"]) | {"count": devices["Mn3"]["segments"], "top": "s", "gate": "vg", "bottom": "vss"},
        "mn4": size(devices["Mn4"]) | {"count": devices["Mn4"]["segments"], "top": "vg", "gate": "vg", "bottom": "vss", "diode": True},
    }

    # Split the start-up capacitor into units as wide as the mirror's, so that it fits the row
    if "Mc" in devices:
        capacitor = devices["Mc"]
        count, width = split(capacitor["w"] * capacitor.get("mult", 1), nmos["w"])
        parts["capacitor"] = size(capacitor) | {"w": width, "gate": "x", "rail": "vss", "tracks": NMOS_TRACKS, "dummies": 0,
                                                "units": [{"name": "Mc", "count": count, "drain": "vss", "source": "vss"}]}
    for key, params in parts.items():
        params["name"] = f"{TOP}_{key}"
    return parts


# Placement helpers

def place(top, cell, x, y, flip=False):
    trans = db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0, kit.snap(x), kit.snap(y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return db.DCplxTrans(trans)


def free_positions(count, low, high, taken):
    """count x positions in [low, high], TRUNK_SPACING from each other and from every taken one."""
    found, x = [], low
    while len(found) < count and x <= high:
        if all(abs(x - other) >= TRUNK_SPACING for other in taken + found):
            found.append(kit.snap(x))
        x += TRUNK_SPACING / 2
    if len(found) < count:
        raise BuildError(f"no room for {count} trunks between x = {low:.2f} and {high:.2f} um")
    return found


def trunk(top, x, stops):
    """A vertical met3 trunk with a via2 down to met2 at each stop."""
    draw.wire(top, "met3", [(x, min(stops)), (x, max(stops))], TRUNK)
    for y in stops:
        draw.stack(top, x, y, "met2", "met3")


def join_tracks(top, pieces, reach):
    """One met2 track for each net across the row, long enough to reach every x in reach."""
    tracks = {}
    for net, boxes in pieces.items():
        xs = [x for piece in boxes for x in (piece.left, piece.right)]
        xs += [x + side for x in reach.get(net, []) for side in (-0.3, 0.3)]
        tracks[net] = draw.rect(top, "met2", min(xs), boxes[0].bottom, max(xs), boxes[0].top)
    return tracks


# Drawing

def build(devices, output=OUTPUT):
    layout = draw.new_layout()
    top = layout.create_cell(TOP)
    parts = plan(devices)
    mirrors = [key for key, params in parts.items() if "units" in params]
    pmos_keys = ["pmirror", "kick"]
    nmos_keys = [key for key in mirrors if key not in pmos_keys]

    # Choose the devices per stack row from a draft of the mirror rows
    scratch = draw.new_layout()
    draft = {key: mirror.draw(scratch, parts[key]).dbbox() for key in mirrors}
    pmos_width = sum(draft[key].width() for key in pmos_keys) + GAP
    nmos_width = sum(draft[key].width() for key in nmos_keys) + len(nmos_keys) * GAP + 2.0
    pitch_x, pitch_y = stack.pitches(scratch, parts["mn3"])
    others = draft["pmirror"].height() + draft["nmirror"].height() + 8.0
    per_row = stack.best_per_row([parts["mn3"]["count"], parts["mn4"]["count"]], pitch_x, pitch_y,
                                 max(pmos_width, nmos_width), others)
    for key in ("mn3", "mn4"):
        parts[key]["per_row"] = per_row
    log(f"stacks of {parts['mn3']['count']} and {parts['mn4']['count']} devices, {per_row} to a row")

    # Give each row one channel height, so that like tracks line up across its mirrors
    for keys in (pmos_keys, nmos_keys):
        base = max(mirror.channel_base(layout, parts[key]) for key in keys)
        for key in keys:
            parts[key]["channel"] = base
    cells = {key: (mirror if key in mirrors else stack).draw(layout, params) for key, params in parts.items()}

    def extent(key):
        return trans[key] * cells[key].dbbox()

    # Place the stacks at the bottom with their gate spines on one x
    spine_x = MARGIN + max(-cells[key].dbbox().left for key in ("mn3", "mn4"))
    trans = {"mn4": place(top, cells["mn4"], spine_x, MARGIN - cells["mn4"].dbbox().bottom)}
    trans["mn3"] = place(top, cells["mn3"], spine_x, extent("mn4").top + GAP - cells["mn3"].dbbox().bottom)
    s_tab = draw.port(cells["mn3"], "s", trans["mn3"], "met1")

    # Place the NMOS row above them, clear of the riser from Mn3
    row_y = extent("mn3").top + GAP - min(cells[key].dbbox().bottom for key in nmos_keys)
    x = s_tab.right + 1.0
    for key in nmos_keys:
        trans[key] = place(top, cells[key], x - cells[key].dbbox().left, row_y)
        x = extent(key).right + GAP
    nmos_right = x - GAP

    # Place the PMOS row mirrored, with its channel towards the p-ring
    pring_box = [0.0, 0.0, 0.0, max(draw.port(cells[key], "vss", trans[key], "met1").top for key in nmos_keys) - OVERLAP]
    nring_bottom = pring_box[3] + ring.WIDTH + WELL_GAP + kit.RULES["nwell.tap_enclosure"] + ring.WIDTH
    rail_edge = max(draw.port(cells[key], "vdd", None, "met1").top for key in pmos_keys)
    x = MARGIN
    for key in pmos_keys:
        trans[key] = place(top, cells[key], x - cells[key].dbbox().left, nring_bottom - OVERLAP + rail_edge, flip=True)
        x = extent(key).right + GAP
    inner_right = kit.snap(max(x - GAP, nmos_right, *(extent(key).right for key in ("mn3", "mn4"))) + MARGIN)
    pring_box[2] = inner_right
    nring_box = [0.0, nring_bottom, inner_right, kit.snap(max(extent(key).top for key in pmos_keys) + MARGIN)]

    # Close a ring around each region and fill the implant inside it
    rings = {"pring": {"name": f"{TOP}_pring", "kind": "p", "box": pring_box, "net": "vss"},
             "nring": {"name": f"{TOP}_nring", "kind": "n", "box": nring_box, "net": "vdd"}}
    for key, params in rings.items():
        cells[key] = ring.draw(layout, params)
        trans[key] = place(top, cells[key], 0.0, 0.0)
    draw.rect(top, "nsdm", *ring.inside(rings["pring"]))
    draw.rect(top, "psdm", *ring.inside(rings["nring"]))

    # Run the stacks' vss ends out to the side of the p-ring
    for key in ("mn3", "mn4"):
        end = draw.port(cells[key], "vss", trans[key], "met1")
        if end.left <= extent(key).left + 0.01:
            draw.rect(top, "met1", pring_box[0] - OVERLAP, end.bottom, end.left + 0.01, end.top)
        else:
            draw.rect(top, "met1", end.right - 0.01, end.bottom, pring_box[2] + OVERLAP, end.top)

    # Find the track pieces of each row by net
    def pieces(keys):
        found = {}
        for key in keys:
            for net, boxes in draw.ports(cells[key], trans[key]).items():
                found.setdefault(net, []).extend(box for metal, box in boxes if metal == "met2")
        return {net: boxes for net, boxes in found.items() if boxes}

    # Pick trunk positions over the mirrors that they serve
    nmirror = extent("nmirror")
    start_up = [extent(key) for key in nmos_keys if key != "nmirror"]
    vng_x, vpg_x = free_positions(2, nmirror.left + 1.0, nmirror.right - 1.0, [spine_x])
    x_x = free_positions(1, start_up[0].left + 0.5, start_up[-1].right - 0.5, [spine_x, vng_x, vpg_x])[0]
    cell_left = extent("nring").left

    # Join the tracks of each row and run the trunks between rows on met3
    pmos_tracks = join_tracks(top, pieces(pmos_keys), {"vng": [vng_x], "vpg": [vpg_x], "x": [x_x], "vg": [spine_x]})
    nmos_tracks = join_tracks(top, pieces(nmos_keys), {"vng": [vng_x], "vpg": [vpg_x], "x": [x_x],
                                                       "s": [s_tab.center().x], "iout": [cell_left + 0.3],
                                                       "vg": [spine_x]})
    for net, x in (("vng", vng_x), ("vpg", vpg_x), ("x", x_x)):
        trunk(top, x, [nmos_tracks[net].center().y, pmos_tracks[net].center().y])
    spines = [draw.port(cells[key], "vg", trans[key], "met2").center().y for key in ("mn4", "mn3")]
    trunk(top, spine_x, spines + [nmos_tracks["vg"].center().y, pmos_tracks["vg"].center().y])

    # Rise from the top of Mn3 to the s track
    s_x, s_y = s_tab.center().x, nmos_tracks["s"].center().y
    draw.wire(top, "met1", [(s_x, s_tab.top - s_tab.width()), (s_x, s_y)], s_tab.width())
    draw.stack(top, s_x, s_y, "met1", "met2")

    # Label the ports again in the top cell, since sign-off reads no label below it
    vdd_side = ring.sides(*nring_box, ring.WIDTH)[1]
    vss_side = ring.sides(*pring_box, ring.WIDTH)[0]
    draw.pin(top, "met1", "vdd", draw.box(nring_box[0], vdd_side[1], nring_box[0] + 2.0, vdd_side[3]))
    draw.pin(top, "met1", "vss", draw.box(pring_box[0], vss_side[1], pring_box[0] + 2.0, vss_side[3]))
    iout = nmos_tracks["iout"]
    draw.pin(top, "met2", "iout", draw.box(iout.left, iout.bottom, iout.left + 1.0, iout.top))

    # Write the top cell with what it places
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(str(output), options)
    box = top.dbbox()
    log(f"wrote {output} ({box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2)")
    return layout, top


def main():
    try:
        kit.kit_folder()
        kit.tool("magic")
        devices = load_sizing()
        check(devices)
        build(devices)
    except BuildError as error:
        print(f"ref_layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
