"""Layout of the sensor block tsense"""

import sys
from pathlib import Path

# Let the script run from a checkout that is not installed
HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
for folder in (ROOT, HERE):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import klayout.db as db

from hyatherm import BuildError, draw, kit, schematic
from hyatherm.primitives import mirror, ring

import cores
import rail
import ref_layout

SIZING = ROOT / "blocks/tsense/sizing.json"
NETLIST = ROOT / "build/netlist/tsense.spice"
REFERENCE = ROOT / "build/gds/tsense_ref.gds"
OUTPUT = ROOT / "build/gds/tsense.gds"
TOP = "tsense"
MIRRORS = {"Mp4", "Mp4c", "Mp5", "Mp5c", "Mpr", "Mprc", "Mn5", "Mn5c", "Mn6", "Mn6c"}
KNOWN = MIRRORS | {"Mna", "Mnb", "Mnc", "Mnd", "Mpa", "Mpb", "Mpc", "Mpd", "Mhv", "Mnat"}

# Channel tracks of each mirror group, from the lower row upward
PMOS_CHANNEL = ["vdd", "xn", "vn", "rg", "vpg", "p4", "p5", "pr"]
NMOS_CHANNEL = ["n5", "n6", "vng", "xp", "vp", "vss"]

# Nets that leave each group, and the routing columns between the reference and the groups
COLUMNS = ["iout", "vpg", "vng", "vdd", "vss", "xn", "vn", "vp", "xp", "rg", "rail"]
PORTS = ("vdd", "vss", "vp", "vn", "iout")

MARGIN = 0.6
GAP = 0.6
OVERLAP = 0.1
GROUP_GAP = 1.5
COLUMN_PITCH = 1.0
COLUMN_WIDTH = 0.4
CHANNEL_MARGIN = 1.0
PIN = 1.0


def log(message):
    print(f"layout: {message}", flush=True)


# Sizes

def load_sizing(path=SIZING):
    sizing = schematic.load_sizing(path)
    try:
        devices = sizing["cores"]["devices"]
    except (KeyError, TypeError):
        raise BuildError(f"{Path(path).name}: no part cores with devices") from None
    if missing := sorted(KNOWN - set(devices)):
        raise BuildError(f"{Path(path).name}: the cores part lacks {', '.join(missing)}")
    if strange := sorted(set(devices) - KNOWN):
        raise BuildError(f"{Path(path).name}: the cores part holds {', '.join(strange)}, which the layout does not place")
    for key, device in devices.items():
        for field in ("model", "w", "l"):
            if field not in device:
                raise BuildError(f"{Path(path).name}: {key} has no {field}")
    for key in ("Mp4", "Mp5", "Mn5", "Mn6"):
        if devices[key].get("mult", 1) != devices[f"{key}c"].get("mult", 1):
            raise BuildError(f"{key} and its cascode {key}c differ in mult, but they share the columns of one mirror")
    for first, second in (("Mp4", "Mp5"), ("Mn5", "Mn6")):
        if [devices[first][k] for k in ("model", "w", "l")] != [devices[second][k] for k in ("model", "w", "l")]:
            raise BuildError(f"{first} and {second} differ in model, w or l, but they share one row of units")
    return sizing


# Mirror groups

def size(device):
    return {"model": device["model"], "w": device["w"], "l": device["l"]}


def cascoded(scratch, name, lower, upper, channel, flat, rail_net):
    """Parameters of a turned mirror row and its flat cascode row, lined up unit over unit."""
    turned = size(lower["device"]) | {
        "name": f"{name}_{lower['key'].lower()}", "turn": True, "segments": lower["device"].get("segments", 1),
        "segment_gap": ref_layout.TAP_GAP, "gate": lower["gate"], "rail": rail_net, "units": lower["units"]}
    cascode = size(upper["device"]) | {
        "name": f"{name}_{upper['key'].lower()}", "gate": upper["gate"], "rail": rail_net,
        "units": upper["units"]}
    turned["tracks"], cascode["tracks"] = (channel[::-1], channel) if flat == "below" else (channel, channel[::-1])

    # Split the cascode into fingers that fit a unit's pitch, and line the stubs up
    count, width = ref_layout.fingers(cascode["w"], mirror.pitch(scratch, turned), mirror.pitch(scratch, cascode))
    cascode |= {"fingers": count, "w": width}
    turned["pitch"] = cascode["pitch"] = max(mirror.pitch(scratch, turned), mirror.pitch(scratch, cascode))

    # Put the turned row's drain stub under the cascode's source stub, or keep the two apart
    source_at = mirror.source_stub(scratch, cascode)
    _, shape = mirror.unit_device(scratch, turned)
    drain = mirror.turned_outline(shape).right
    if drain.left <= source_at <= drain.right:
        turned["drain_at"] = source_at
    elif min(abs(source_at - drain.left), abs(source_at - drain.right),
             abs(source_at - mirror.gate_stub(scratch, turned))) < ref_layout.VIA_CLEARANCE:
        raise BuildError(f"{name}: the cascode's source stub lands {source_at:.3f} um off centre, beside a stub below")
    if abs(mirror.drain_stub(scratch, cascode) - mirror.gate_stub(scratch, turned)) < ref_layout.VIA_CLEARANCE:
        turned["gate_at"] = mirror.drain_stub(scratch, cascode)
    return turned, cascode


def place(top, cell, x, y, mirror_x=False):
    trans = db.DTrans(db.DTrans.M90 if mirror_x else db.DTrans.R0, kit.snap(x), kit.snap(y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return db.DCplxTrans(trans)


def unit(name, count, drain, source):
    return {"name": name, "count": count, "drain": drain, "source": source}


def track_y(cell, net, trans=None):
    return draw.port(cell, net, trans, "met2").center().y


def group_ports(top, left, pieces, nets):
    """Run each net's track pieces into one track from the group's left edge."""
    found = {}
    for net in nets:
        boxes = pieces.get(net)
        if not boxes:
            raise BuildError(f"{top.name}: no track piece of {net}")
        right = max(piece.right for piece in boxes)
        found[net] = draw.rect(top, "met2", left, boxes[0].bottom, right, boxes[0].top)
        draw.label(top, "met2", net, left + 0.3, found[net].center().y)
    return found


def strap_joints(top, scratch, params, trans):
    """Join the segment joints of a unit's parallel columns, as the schematic's mult shares them."""
    _, shape = mirror.unit_device(scratch, params)
    turned = mirror.turned_outline(shape)
    step, up = mirror.pitch(scratch, params), mirror.rise(scratch, params)
    names = mirror.row(params)
    for unit in params["units"]:
        columns = [position * step + turned.right.center().x for position, name in enumerate(names) if name == unit["name"]]
        if len(columns) < 2:
            continue
        for segment in range(mirror.segments(params) - 1):
            y = segment * up + (turned.right.top + up + turned.left.bottom) / 2
            points = [trans * db.DPoint(x, y) for x in columns]
            for point in points:
                draw.via(top, "via1", point.x, point.y)
            draw.wire(top, "met2", [(points[0].x, points[0].y), (points[-1].x, points[-1].y)], ref_layout.TRUNK)


def mirror_group(layout, scratch, name, rows, flat, ring_kind, rail_net, nets):
    """Cascoded mirrors side by side over one channel, inside one tap ring, with ports on the left edge."""
    top = layout.create_cell(name)

    # Start the channels of the rows side by side at one height
    for side in (0, 1):
        base = max(mirror.channel_base(scratch, pair[side]) for pair in rows)
        for pair in rows:
            pair[side]["channel"] = base
    cells = [(mirror.draw(layout, turned), mirror.draw(layout, cascode)) for turned, cascode in rows]

    # Place each turned row and its facing cascode row, one pair beside the next
    trans, x = [], 0.0
    for (turned, cascode), (turned_cell, cascode_cell) in zip(rows, cells):
        net = turned["gate"]
        shift = x - min(turned_cell.dbbox().left, cascode_cell.dbbox().left)
        if flat == "below":
            low = ref_layout.place(top, cascode_cell, shift, 0.0)
            lift = track_y(cascode_cell, net) + track_y(turned_cell, net)
            high = ref_layout.place(top, turned_cell, shift, lift, flip=True)
            trans.append((high, low))
        else:
            low = ref_layout.place(top, turned_cell, shift, 0.0)
            lift = track_y(turned_cell, net) + track_y(cascode_cell, net)
            high = ref_layout.place(top, cascode_cell, shift, lift, flip=True)
            trans.append((low, high))
        x = max((t * c.dbbox()).right for t, c in zip(trans[-1], cells[len(trans) - 1])) + GAP
    for (turned, _), (turned_trans, _) in zip(rows, trans):
        strap_joints(top, scratch, turned, turned_trans)
    extent = top.dbbox()

    # Close the ring on the turned rows' rail and cross it at the channel and the segment joints
    turned_cell, turned_trans = cells[0][0], trans[0][0]
    rail_piece = draw.port(turned_cell, rail_net, turned_trans, "met1")
    pieces = {}
    for (turned_cell, cascode_cell), (t_trans, c_trans) in zip(cells, trans):
        for cell, cell_trans in ((turned_cell, t_trans), (cascode_cell, c_trans)):
            for net, boxes in draw.ports(cell, cell_trans).items():
                pieces.setdefault(net, []).extend(box for metal, box in boxes if metal == "met2")
    channel_ys = [boxes[0].center().y for boxes in pieces.values() if boxes]
    bars = [(min(channel_ys) + max(channel_ys)) / 2]
    for joint in mirror.joints(scratch, rows[0][0]):
        bars.append(trans[0][0].disp.y - joint if flat == "below" else trans[0][0].disp.y + joint)
    left, right = extent.left - MARGIN, extent.right + MARGIN
    if flat == "below":
        box = [left, extent.bottom - MARGIN, right, rail_piece.top - OVERLAP]
    else:
        box = [left, rail_piece.bottom + OVERLAP, right, extent.top + MARGIN]
    box = [kit.snap(value) for value in box]
    settings = {"name": f"{name}_ring", "kind": ring_kind, "box": box, "net": rail_net,
                "bars": bars}
    ring_cell = ring.draw(layout, settings)
    ref_layout.place(top, ring_cell, 0.0, 0.0)
    for piece in ring.fills(settings):
        draw.rect(top, "psdm" if ring_kind == "n" else "nsdm", *piece)

    # Bring every outside net to the left edge, and tie the rail's track to the ring where it crosses
    edge = ring_cell.dbbox().left
    if rail_net not in pieces:
        raise BuildError(f"{name}: no track carries {rail_net}")
    found = group_ports(top, edge, pieces, nets)
    draw.via(top, "via1", box[0] - ring.WIDTH / 2, found[rail_net].center().y)
    return top


def pmos_group(layout, scratch, devices):
    def entry(key, device, units):
        return {"key": key, "device": devices[device], "gate": "vpg", "units": units}

    p45 = cascoded(scratch, "tsense_pmirror",
                   entry("Mp45", "Mp4", [unit("Mp4", 1, "p4", "vdd"), unit("Mp5", devices["Mp5"].get("mult", 1), "p5", "vdd")]),
                   entry("Mp45c", "Mp4c", [unit("Mp4c", 1, "xn", "p4"), unit("Mp5c", devices["Mp5c"].get("mult", 1), "vn", "p5")]),
                   PMOS_CHANNEL, "below", "vdd")
    pr = cascoded(scratch, "tsense_pmirror",
                  entry("Mpr", "Mpr", [unit("Mpr", 1, "pr", "vdd")]),
                  entry("Mprc", "Mprc", [unit("Mprc", 1, "rg", "pr")]),
                  PMOS_CHANNEL, "below", "vdd")
    return mirror_group(layout, scratch, "tsense_pmirror", [p45, pr], "below", "n", "vdd", ["vdd", "xn", "vn", "rg", "vpg"])


def nmos_group(layout, scratch, devices):
    def entry(key, device, units):
        return {"key": key, "device": devices[device], "gate": "vng", "units": units}

    n56 = cascoded(scratch, "tsense_nmirror",
                   entry("Mn56", "Mn5", [unit("Mn5", 1, "n5", "vss"), unit("Mn6", devices["Mn6"].get("mult", 1), "n6", "vss")]),
                   entry("Mn56c", "Mn5c", [unit("Mn5c", 1, "xp", "n5"), unit("Mn6c", devices["Mn6c"].get("mult", 1), "vp", "n6")]),
                   NMOS_CHANNEL, "above", "vss")
    return mirror_group(layout, scratch, "tsense_nmirror", [n56], "above", "p", "vss", ["vss", "xp", "vp", "vng"])


# Block

def left_ports(cell, trans):
    """{net: met2 track box} for each labelled track that starts on the cell's left edge."""
    edge = (trans * cell.dbbox()).left
    found = {}
    for net, boxes in draw.ports(cell, trans).items():
        for metal, box in boxes:
            if metal == "met2" and abs(box.left - edge) < 0.01:
                if net in found:
                    raise BuildError(f"{cell.name} brings {net} to its left edge twice")
                found[net] = box
    return found


def label_points(cell, trans, nets):
    """Where the top cell of a placed cell labels each net on met1, in the parent's um."""
    layout = cell.layout()
    number, _ = kit.LAYERS["met1"]
    texts = layout.find_layer(number, kit.LABEL_PURPOSE)
    found = {}
    for shape in cell.shapes(texts).each(db.Shapes.STexts) if texts is not None else []:
        if shape.dtext.string in nets:
            found[shape.dtext.string] = trans * db.DPoint(shape.dtext.x, shape.dtext.y)
    if missing := [net for net in nets if net not in found]:
        raise BuildError(f"{cell.name} labels no {', '.join(missing)} on met1")
    return found


def read_reference(layout, path=REFERENCE):
    kit.existing(path, "layout of tsense_ref (run make layout)")
    source = db.Layout()
    source.read(str(path))
    if not source.has_cell(ref_layout.TOP):
        raise BuildError(f"{path} holds no cell {ref_layout.TOP}")
    cell = layout.create_cell(ref_layout.TOP)
    cell.copy_tree(source.cell(ref_layout.TOP))
    return cell


def check_clear(stubs):
    """Refuse two stubs of different nets closer than a track pitch, on one metal."""
    for number, (net, metal, box) in enumerate(stubs):
        for other_net, other_metal, other in stubs[number + 1:]:
            if net != other_net and metal == other_metal and box.enlarged(0.2, 0.2).overlaps(other):
                raise BuildError(f"{net} and {other_net} cross on {metal} near ({box.center().x:.2f}, {box.center().y:.2f})")


def groups(layout, scratch, devices):
    """The groups in the column beside the reference, from the top down."""
    return [pmos_group(layout, scratch, devices), cores.draw_ptat(layout, devices), rail.draw(layout, devices),
            cores.draw_ctat(layout, devices), nmos_group(layout, scratch, devices)]


def build(sizing, output=OUTPUT, reference=REFERENCE):
    layout = draw.new_layout()
    scratch = draw.new_layout()
    top = layout.create_cell(TOP)
    devices = sizing["cores"]["devices"]

    # Place the reference turned over, so that its pins face the routing channel on its right
    ref = read_reference(layout, reference)
    extent = ref.dbbox()
    ref_trans = place(top, ref, extent.right, 0.0, mirror_x=True)
    ref_box = ref_trans * extent

    # Stack the groups down the column right of the channel, their left edges in line
    channel_left = ref_box.right + CHANNEL_MARGIN
    columns = {net: kit.snap(channel_left + COLUMN_PITCH * k) for k, net in enumerate(COLUMNS)}
    column_edge = kit.snap(channel_left + COLUMN_PITCH * (len(COLUMNS) - 1) + CHANNEL_MARGIN)
    placed, y = [], ref_box.top
    for cell in groups(layout, scratch, devices):
        box = cell.dbbox()
        trans = place(top, cell, column_edge - box.left, y - box.top)
        placed.append((cell, trans))
        y = (trans * box).bottom - GROUP_GAP
    log(", ".join(f"{cell.name} {cell.dbbox().width():.1f} x {cell.dbbox().height():.1f} um" for cell, _ in placed))

    # Run each group's ports left to their columns
    stops = {net: [] for net in COLUMNS}
    stubs = []
    for cell, trans in placed:
        for net, box in left_ports(cell, trans).items():
            if net not in columns:
                raise BuildError(f"{cell.name} brings {net} out, but no column carries it")
            x = columns[net]
            stub = draw.rect(top, "met2", x - draw.PAD["via2"]["met2"] / 2, box.bottom, box.left + 0.01, box.top)
            draw.via(top, "via2", x, box.center().y)
            stops[net].append(box.center().y)
            stubs.append((net, "met2", stub))

    # Run the reference's bias lines and iout right to their columns
    ref_ports = {net: [box for metal, box in boxes if metal == "met2"][0]
                 for net, boxes in draw.ports(ref, ref_trans, deep=True).items() if net in ("vpg", "vng", "iout")}
    for net in ("vpg", "vng", "iout"):
        box = ref_ports[net]
        x = columns[net]
        stub = draw.rect(top, "met2", box.right - 0.01, box.bottom, x + draw.PAD["via2"]["met2"] / 2, box.top)
        draw.via(top, "via2", x, box.center().y)
        stops[net].append(box.center().y)
        stubs.append((net, "met2", stub))

    # Strap the reference's rings over to the vdd and vss columns
    for net, point in label_points(ref, ref_trans, ["vdd", "vss"]).items():
        x = columns[net]
        half = ring.WIDTH / 2
        strap = draw.rect(top, "met1", point.x, point.y - half, x + draw.PAD["via1"]["met1"] / 2, point.y + half)
        draw.stack(top, x, point.y, "met1", "met3")
        stops[net].append(point.y)
        stubs.append((net, "met1", strap))
        stubs.append((net, "met2", draw.box(x - 0.2, point.y - 0.2, x + 0.2, point.y + 0.2)))
    check_clear(stubs)

    # Draw the columns on met3
    # Draw the columns on met3, a port's at least as long as its pin
    for net, ys in stops.items():
        if not ys or (len(ys) < 2 and net not in PORTS):
            raise BuildError(f"the column of {net} reaches {len(ys)} stop, so the net is open")
        high = max(max(ys), min(ys) + PIN) if net in PORTS else max(ys)
        draw.wire(top, "met3", [(columns[net], min(ys)), (columns[net], high)], COLUMN_WIDTH)
        stops[net].append(high)

    # Pin the ports in the top cell
    for net in PORTS:
        x, high = columns[net], max(stops[net])
        draw.pin(top, "met3", net, draw.box(x - COLUMN_WIDTH / 2, high - PIN, x + COLUMN_WIDTH / 2, high))

    # Mark the outline on prBoundary, from which the LEF abstract takes its size
    draw.fill(top, "boundary", top.dbbox())

    # Write the top cell with what it places
    output = draw.write(top, output)
    box = top.dbbox()
    log(f"wrote {output} ({box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2)")
    return layout, top


def main():
    try:
        kit.kit_folder()
        kit.tool("magic")
        build(load_sizing())
    except BuildError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
