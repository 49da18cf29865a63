"""Layout of the reference tsense_ref"""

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
PMOS_UNITS = ("Mp1", "Mp2", "Mp3", "Mpx")
PMOS_DRAINS = {"Mp1": "vng", "Mp2": "vpg", "Mp3": "vg", "Mpx": "x"}
NMOS_UNITS = {"Mn1": ("n1", "vss", "vng"), "Mn2": ("n2", "s", "vpg"), "Mout": ("no", "vss", "iout")}
KNOWN = {"Mp", "Mpc", "Mn1", "Mn2", "Mout", "Mn1c", "Mn2c", "Moutc", "Mn3", "Mn4", "Mnl", "Mc", "Mip", "Min", "Mkp", "Mkn"}

# Channel tracks, listed from the lower row of each channel upward
PMOS_CHANNEL = ["vdd", "xb", "x", "vg", "vng", "vpg", "p1", "p2", "p3", "px"]
NMOS_CHANNEL = ["n1", "n2", "no", "vng", "vpg", "iout", "vss"]
START_CHANNEL = ["x", "vpg", "vg", "xb"]

MARGIN = 0.6
GAP = 0.6
WELL_GAP = 1.0
OVERLAP = 0.1
TRUNK = 0.4
TRUNK_SPACING = 1.0
TAP_GAP = 1.3
FINGER_WIDTH = 2.0
VIA_CLEARANCE = 0.5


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
        base = segment.group(1) if segment else name
        if base in PMOS_UNITS or (base.endswith("c") and base[:-1] in PMOS_UNITS):
            key = "Mp" if base in PMOS_UNITS else "Mpc"
            group = devices.setdefault(key, dict(entry, instances=[]))
            if base not in group["instances"]:
                group["instances"].append(base)
            if segment:
                group.pop("mult", None)
                group["segments"] = max(group.get("segments", 0), int(segment.group(2)))
        elif segment:
            entry.pop("mult")
            devices.setdefault(base, dict(entry, segments=0))["segments"] += 1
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
    return list(schematic.instance_sizes({"devices": devices}))


def check(devices):
    """Refuse a sizing or a schematic that holds a device with no place in this layout."""
    if strange := sorted(set(devices) - KNOWN):
        raise BuildError(f"the sizing holds {', '.join(strange)}, which the layout does not place")
    if missing := sorted(KNOWN - set(devices)):
        raise BuildError(f"the sizing lacks {', '.join(missing)}")
    for key, units in (("Mp", PMOS_UNITS), ("Mpc", [f"{name}c" for name in PMOS_UNITS])):
        if strange := sorted(set(devices[key].get("instances", units)) - set(units)):
            raise BuildError(f"the sizing holds {', '.join(strange)} in {key}, which the layout does not place")
    for key in ("Mpc", "Mn1", "Mn2", "Mout", "Mn1c", "Mn2c", "Moutc", "Mnl", "Mc", "Mip", "Min", "Mkp", "Mkn"):
        if "segments" in devices[key]:
            raise BuildError(f"{key} is drawn as one device, but the sizing splits it into segments")
    for key in NMOS_UNITS:
        if devices[key].get("mult", 1) != devices[f"{key}c"].get("mult", 1):
            raise BuildError(f"{key} and its cascode {key}c differ in mult, but they share the columns of one mirror")
    if NETLIST.is_file():
        drawn = set(instances(devices))
        if missing := [name for name in schematic_instances(NETLIST.read_text()) if name not in drawn]:
            raise BuildError(f"the schematic holds {', '.join(missing)}, which the layout does not place")


def fingers(width, pitch, least):
    """(count, width) of equal parallel fingers, as many as fit a pitch, each on the grid and at least FINGER_WIDTH."""
    for count in range(max(1, int(pitch // least)), 1, -1):
        part = kit.snap(width / count)
        if abs(part * count - width) < 1e-6 and part >= FINGER_WIDTH:
            return count, part
    return 1, width


def same_unit(devices, keys):
    first = devices[keys[0]]
    for key in keys[1:]:
        if (devices[key]["model"], devices[key]["w"], devices[key]["l"]) != (first["model"], first["w"], first["l"]):
            raise BuildError(f"{key} differs from {keys[0]} in model, w or l, but they share one row of units")
    return first


# Primitive parameters

def plan(devices, scratch):
    def size(device):
        return {"model": device["model"], "w": device["w"], "l": device["l"]}

    def unit(name, drain, source, key=None):
        return {"name": name, "count": devices[key or name].get("mult", 1), "drain": drain, "source": source}

    def single(key, gate, drain, source, tracks):
        return size(devices[key]) | {"gate": gate, "rail": "vss", "tracks": tracks, "dummies": 0,
                                      "units": [unit(key, drain, source)]}

    pmos, cascode = devices["Mp"], devices["Mpc"]
    units = pmos.get("instances", PMOS_UNITS)
    parts = {
        "pmos": size(pmos) | {"turn": True, "segments": pmos.get("segments", 1), "segment_gap": TAP_GAP,
                              "gate": "vpg", "rail": "vdd", "tracks": PMOS_CHANNEL[::-1],
                              "units": [unit(name, "p" + name[2:], "vdd", "Mp") for name in units]},
        "pcascode": size(cascode) | {"gate": "vpg", "rail": "vdd", "tracks": PMOS_CHANNEL,
                                     "units": [unit(f"{name}c", PMOS_DRAINS[name], "p" + name[2:], "Mpc") for name in units]},
        "mip": single("Mip", "x", "xb", "vdd", PMOS_CHANNEL) | {"rail": "vdd"},
        "mkn": single("Mkn", "x", "vng", "vdd", PMOS_CHANNEL) | {"rail": "vdd"},
        "pair": size(same_unit(devices, list(NMOS_UNITS))) | {
            "turn": True, "gate": "vng", "rail": "vss", "tracks": NMOS_CHANNEL, "source_tracks": ["s"],
            "units": [unit(name, drain, source) for name, (drain, source, _) in NMOS_UNITS.items()]},
        "ncascode": size(same_unit(devices, [f"{name}c" for name in NMOS_UNITS])) | {
            "gate": "vng", "rail": "vss", "tracks": NMOS_CHANNEL[::-1],
            "units": [unit(f"{name}c", out, drain) for name, (drain, _, out) in NMOS_UNITS.items()]},
        "mn3": size(devices["Mn3"]) | {"count": devices["Mn3"]["segments"], "top": "s", "gate": "vg", "bottom": "vss"},
        "mn4": size(devices["Mn4"]) | {"count": devices["Mn4"]["segments"], "top": "vg", "gate": "vg", "bottom": "vss",
                                       "diode": True},
        "load": single("Mnl", "vpg", "x", "vg", START_CHANNEL),
        "capacitor": single("Mc", "x", "vss", "vss", START_CHANNEL),
        "inverter": single("Min", "x", "xb", "vss", START_CHANNEL),
        "kick": single("Mkp", "xb", "vpg", "vss", START_CHANNEL),
    }
    for key, params in parts.items():
        params["name"] = f"{TOP}_{key}"

    # Line the cascodes up over their own units, each split into as many fingers as fit its column
    # A turned row's drain then lands on its track where the cascode's source does, and its gate where a cascode
    # drain on the gate net may land, so that each pair of vias coincides or stays apart.
    for key, under in (("pcascode", "pmos"), ("ncascode", "pair")):
        params = parts[key]
        count, width = fingers(params["w"], mirror.pitch(scratch, parts[under]), mirror.pitch(scratch, params))
        params |= {"pitch": mirror.pitch(scratch, parts[under]), "fingers": count, "w": width}
        parts[under]["drain_at"] = mirror.source_stub(scratch, params)
        if abs(mirror.drain_stub(scratch, params) - mirror.gate_stub(scratch, parts[under])) < VIA_CLEARANCE:
            parts[under]["gate_at"] = mirror.drain_stub(scratch, params)
    return parts


# Placement helpers

def place(top, cell, x, y, flip=False):
    trans = db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0, kit.snap(x), kit.snap(y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return db.DCplxTrans(trans)


def track_y(cell, net):
    return draw.port(cell, net, None, "met2").center().y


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
    """One met2 track for each net across a channel, long enough to reach every x in reach."""
    tracks = {}
    for net, boxes in pieces.items():
        xs = [x for piece in boxes for x in (piece.left, piece.right)]
        xs += [x + side for x in reach.get(net, []) for side in (-0.3, 0.3)]
        tracks[net] = draw.rect(top, "met2", min(xs), boxes[0].bottom, max(xs), boxes[0].top)
    return tracks


def tie_to_ring(top, track, ring_x):
    """Carry a rail's track out over a side of its ring and drop onto the ring's met1 there."""
    y = track.center().y
    pad = draw.PAD["via1"]["met2"]
    draw.rect(top, "met2", ring_x - pad / 2, track.bottom, track.left + 0.01, track.top)
    draw.via(top, "via1", ring_x, y)


# Drawing

def build(devices, output=OUTPUT):
    layout = draw.new_layout()
    top = layout.create_cell(TOP)
    scratch = draw.new_layout()
    parts = plan(devices, scratch)
    rows = [key for key, params in parts.items() if "units" in params]
    starts = ["load", "capacitor", "inverter", "kick"]

    # Choose the devices per stack row from a draft of the mirror rows
    draft = {key: mirror.draw(scratch, parts[key]).dbbox() for key in rows}
    width = max(draft["pmos"].width(), draft["pair"].width(),
                sum(draft[key].width() for key in starts) + GAP * (len(starts) - 1))
    height = draft["pair"].height() + draft["ncascode"].height() + draft["load"].height()
    pitch_x, pitch_y = stack.pitches(scratch, parts["mn3"])
    per_row = stack.best_per_row([parts["mn3"]["count"], parts["mn4"]["count"]], pitch_x, pitch_y, width, height)
    for key in ("mn3", "mn4"):
        parts[key]["per_row"] = per_row
    log(f"stacks of {parts['mn3']['count']} and {parts['mn4']['count']} devices, {per_row} to a row")

    # Give the start-up rows one channel height, and the PMOS start-up devices that of the PMOS cascodes
    for keys in (starts, ["pcascode", "mip", "mkn"]):
        base = max(mirror.channel_base(layout, parts[key]) for key in keys)
        for key in keys:
            parts[key]["channel"] = base
    cells = {key: (mirror if key in rows else stack).draw(layout, params) for key, params in parts.items()}
    trans = {}

    def extent(key):
        return trans[key] * cells[key].dbbox()

    # Place the NMOS pair on the bottom side of the p-ring, and its cascodes facing it over their channel
    pair_rail = draw.port(cells["pair"], "vss", None, "met1").bottom
    trans["pair"] = place(top, cells["pair"], 0.0, -OVERLAP - pair_rail)
    lift = track_y(cells["pair"], "vng") + track_y(cells["ncascode"], "vng")
    trans["ncascode"] = place(top, cells["ncascode"], 0.0, trans["pair"].disp.y + lift, flip=True)
    left = min(extent(key).left for key in ("pair", "ncascode")) - MARGIN

    # Stack Mn4 and Mn3 over the cascodes, their gate spines on one x and a tap bar between them
    spine_x = left + MARGIN + max(-cells[key].dbbox().left for key in ("mn3", "mn4"))
    trans["mn4"] = place(top, cells["mn4"], spine_x, extent("ncascode").top + GAP - cells["mn4"].dbbox().bottom)
    trans["mn3"] = place(top, cells["mn3"], spine_x, extent("mn4").top + TAP_GAP - cells["mn3"].dbbox().bottom)
    s_tab = draw.port(cells["mn3"], "s", trans["mn3"], "met1")

    # Line the start-up rows up along the top side of the p-ring
    x = left + MARGIN
    row_y = extent("mn3").top + GAP - min(cells[key].dbbox().bottom for key in starts)
    for key in starts:
        trans[key] = place(top, cells[key], x - cells[key].dbbox().left, row_y)
        x = extent(key).right + GAP
    pring_top = max(draw.port(cells[key], "vss", trans[key], "met1").top for key in ("capacitor", "inverter", "kick"))
    pring_top -= OVERLAP

    # Place the PMOS cascodes above the well gap with Mip and Mkn at their right end, and the PMOS columns over them
    nring_bottom = pring_top + ring.WIDTH + WELL_GAP + kit.RULES["nwell.tap_enclosure"] + ring.WIDTH
    cascode_y = nring_bottom + MARGIN - min(cells[key].dbbox().bottom for key in ("pcascode", "mip", "mkn"))
    shift = left + MARGIN - min(cells[key].dbbox().left for key in ("pcascode", "pmos"))
    trans["pcascode"] = place(top, cells["pcascode"], shift, cascode_y)
    for before, key in (("pcascode", "mip"), ("mip", "mkn")):
        trans[key] = place(top, cells[key], extent(before).right + GAP - cells[key].dbbox().left, cascode_y)
    lift = track_y(cells["pcascode"], "vpg") + track_y(cells["pmos"], "vpg")
    trans["pmos"] = place(top, cells["pmos"], shift, cascode_y + lift, flip=True)
    nring_top = draw.port(cells["pmos"], "vdd", trans["pmos"], "met1").top - OVERLAP

    # Cross each region with tap bars, so that no diffusion lies 15 um or more from a tap
    def middle_of(key, low, high):
        return (draw.port(cells[key], low, trans[key], "met2").center().y
                + draw.port(cells[key], high, trans[key], "met2").center().y) / 2

    pring_bars = [middle_of("ncascode", NMOS_CHANNEL[0], NMOS_CHANNEL[-1]), (extent("mn4").top + extent("mn3").bottom) / 2]
    nring_bars = [middle_of("pcascode", PMOS_CHANNEL[0], PMOS_CHANNEL[-1])]
    nring_bars += [trans["pmos"].disp.y - joint for joint in mirror.joints(layout, parts["pmos"])]

    # Close a ring around each region and fill the implant inside it
    right = max(extent(key).right for key in trans) + MARGIN
    left = min(left, min(extent(key).left for key in trans) - MARGIN)
    pring_box = [kit.snap(left), 0.0, kit.snap(right), kit.snap(pring_top)]
    nring_box = [kit.snap(left), kit.snap(nring_bottom), kit.snap(right), kit.snap(nring_top)]
    rings = {"pring": {"name": f"{TOP}_pring", "kind": "p", "box": pring_box, "net": "vss", "bars": pring_bars},
             "nring": {"name": f"{TOP}_nring", "kind": "n", "box": nring_box, "net": "vdd", "bars": nring_bars}}
    for key, params in rings.items():
        cells[key] = ring.draw(layout, params)
        trans[key] = place(top, cells[key], 0.0, 0.0)
    for key, implant in (("pring", "nsdm"), ("nring", "psdm")):
        for piece in ring.fills(rings[key]):
            draw.rect(top, implant, *piece)

    # Run the stacks' vss ends out to the side of the p-ring
    for key in ("mn3", "mn4"):
        end = draw.port(cells[key], "vss", trans[key], "met1")
        if end.left <= extent(key).left + 0.01:
            draw.rect(top, "met1", pring_box[0] - OVERLAP, end.bottom, end.left + 0.01, end.top)
        else:
            draw.rect(top, "met1", end.right - 0.01, end.bottom, pring_box[2] + OVERLAP, end.top)

    # Find the track pieces of each channel by net
    def pieces(keys):
        found = {}
        for key in keys:
            for net, boxes in draw.ports(cells[key], trans[key]).items():
                found.setdefault(net, []).extend(box for metal, box in boxes if metal == "met2")
        return {net: boxes for net, boxes in found.items() if boxes}

    # Take s down beside the top of Mn3, a trunk's width clear of the vg spine
    s_x = s_tab.center().x
    if abs(s_x - spine_x) < TRUNK_SPACING:
        s_x = kit.snap(spine_x - TRUNK_SPACING)
        jog_y = s_tab.top - TRUNK / 2
        draw.wire(top, "met1", [(s_tab.center().x, jog_y), (s_x, jog_y)], TRUNK)

    # Pick trunk positions over the columns, clear of the Mn3 spine and the s trunk
    pair = extent("pair")
    taken = [spine_x, s_x]
    vng_x, vpg_x, x_x, xb_x = free_positions(4, pair.left + 2.0, pair.right - 2.0, taken)
    cell_left = pring_box[0] - ring.WIDTH - kit.RULES["nwell.tap_enclosure"]

    # Join the tracks of each channel and run the trunks between channels on met3
    ring_x = pring_box[0] - ring.WIDTH / 2
    upper = join_tracks(top, pieces(["pcascode", "mip", "mkn", "pmos"]),
                        {"vng": [vng_x], "vpg": [vpg_x], "x": [x_x], "xb": [xb_x], "vg": [spine_x]})
    edge = cell_left + 0.3
    middle = join_tracks(top, pieces(["pair", "ncascode"]),
                         {"vng": [vng_x, edge], "vpg": [vpg_x, edge], "iout": [edge], "s": [s_x]})
    lower = join_tracks(top, pieces(starts), {"vpg": [vpg_x], "x": [x_x], "xb": [xb_x], "vg": [spine_x]})
    tie_to_ring(top, upper["vdd"], ring_x)
    tie_to_ring(top, middle["vss"], ring_x)
    trunk(top, vng_x, [middle["vng"].center().y, upper["vng"].center().y])
    trunk(top, vpg_x, [middle["vpg"].center().y, lower["vpg"].center().y, upper["vpg"].center().y])
    for net, x in (("x", x_x), ("xb", xb_x)):
        trunk(top, x, [lower[net].center().y, upper[net].center().y])
    spines = [draw.port(cells[key], "vg", trans[key], "met2").center().y for key in ("mn4", "mn3")]
    trunk(top, spine_x, spines + [lower["vg"].center().y, upper["vg"].center().y])

    # Drop from the top of Mn3 to the s track under the pair
    s_y = middle["s"].center().y
    draw.stack(top, s_x, s_tab.top - 0.2, "met1", "met3")
    trunk(top, s_x, [s_y, s_tab.top - 0.2])

    # Label the ports again in the top cell, since sign-off reads no label below it
    vdd_side = ring.sides(*nring_box, ring.WIDTH)[1]
    vss_side = ring.sides(*pring_box, ring.WIDTH)[0]
    draw.pin(top, "met1", "vdd", draw.box(nring_box[0], vdd_side[1], nring_box[0] + 2.0, vdd_side[3]))
    draw.pin(top, "met1", "vss", draw.box(pring_box[0], vss_side[1], pring_box[0] + 2.0, vss_side[3]))
    # iout and the bias lines vpg and vng leave the middle channel at the left edge of the cell
    for net in ("iout", "vpg", "vng"):
        track = middle[net]
        draw.pin(top, "met2", net, draw.box(track.left, track.bottom, track.left + 1.0, track.top))

    # Write the top cell with what it places
    output = draw.write(top, output)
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
