"""Ratioed current mirror in one row"""

import klayout.db as db

from hyatherm import BuildError
from hyatherm import draw as shapes
from hyatherm import kit, magic

SPACING = 0.4
RISER = 0.3
STRAP = 0.3
STRAP_GAP = 0.2
TRACK = 0.4
TRACK_PITCH = 0.8
CHANNEL_GAP = 0.4
RAIL_MARGIN = 0.4
STUB = 0.4
DUMMY = 2


def order(units):
    """Unit names in row order, each device spread evenly over the row."""
    counts = {unit["name"]: int(unit.get("count", 1)) for unit in units}
    total = sum(counts.values())
    placed = dict.fromkeys(counts, 0)
    sequence = []
    for position in range(total):
        lag = {name: count * (position + 1) / total - placed[name] for name, count in counts.items() if placed[name] < count}
        chosen = max(lag, key=lambda name: (round(lag[name], 9), counts[name]))
        placed[chosen] += 1
        sequence.append(chosen)
    return sequence


def mark(instance, name):
    """Tag a dummy's placement, so that a census of the layout can leave it out."""
    if name == "dummy":
        instance.set_property(DUMMY, "dummy")
    return instance


def row(params):
    dummies = ["dummy"] * int(params.get("dummies", 1))
    return dummies + order(params["units"]) + dummies


def segments(params):
    count = int(params.get("segments", 1))
    if count < 1 or (count > 1 and not params.get("turn")):
        raise BuildError(f"mirror {params['name']}: segments need a turned row and must be positive")
    return count


def ends(params, side):
    """The nets that the row's contacts bring to one side: the top channel, or for a turned row the source side."""
    rail, units = params["rail"], params["units"]
    dummy = [rail] if int(params.get("dummies", 1)) else []
    if not params.get("turn"):
        return [params["gate"]] + [unit[end] for unit in units for end in ("drain", "source")] + dummy
    if side == "top":
        return [params["gate"]] + [unit["drain"] for unit in units]
    return [unit["source"] for unit in units] + dummy


def nets(params, side="top"):
    """Track nets in channel order from the row outward, None for a slot that this row leaves empty.

    The rail goes to the rail edge beyond the channel, unless the channel's list names it as a track.
    """
    given = params.get("tracks" if side == "top" else "source_tracks")
    used = [net for net in dict.fromkeys(ends(params, side)) if net != params["rail"] or params["rail"] in (given or [])]
    given = given or sorted(used)
    if missing := [net for net in used if net not in given]:
        raise BuildError(f"mirror {params['name']}: no track is given for {', '.join(missing)}")
    if params.get("turn") and side == "top" and params["rail"] in ends(params, "top") and params["rail"] not in given:
        raise BuildError(f"mirror {params['name']}: a drain on the rail needs a track for it")
    return [net if net in used else None for net in given]


def unit_device(layout, params):
    cell = magic.place(layout, params["model"], params["w"], params["l"])
    return cell, magic.outline(cell)


def turned_outline(shape):
    """The outline of a device turned so that its length runs up: source below, drain above, gate to the right."""
    turn = db.DTrans(db.DTrans.R90)
    return magic.Outline(shape.cell, turn * shape.diff, turn * shape.left, turn * shape.right, turn * shape.gate,
                         turn * shape.extent)


def rise(layout, params):
    """Pitch of the segments up a column of a turned row."""
    _, shape = unit_device(layout, params)
    return round(turned_outline(shape).extent.height() + params.get("segment_gap", params.get("spacing", SPACING)), 3)


def joints(layout, params):
    """The y of the middle of each gap between segments, where a tap bar can cross a turned row."""
    _, shape = unit_device(layout, params)
    extent, step = turned_outline(shape).extent, rise(layout, params)
    return [round(segment * step + (extent.top + step + extent.bottom) / 2, 3) for segment in range(segments(params) - 1)]


def channel_base(layout, params):
    """The lowest y at which the channel can start over this row."""
    _, shape = unit_device(layout, params)
    if params.get("turn"):
        return (segments(params) - 1) * rise(layout, params) + turned_outline(shape).extent.top + CHANNEL_GAP
    return shape.extent.top + CHANNEL_GAP


def fingers(params):
    count = int(params.get("fingers", 1))
    if count < 1 or (count > 1 and params.get("turn")):
        raise BuildError(f"mirror {params['name']}: fingers need a flat row and must be positive")
    return count


def pitch(layout, params):
    """Unit pitch along the row, at least the one asked for so that rows of other devices can line up."""
    _, shape = unit_device(layout, params)
    extent = turned_outline(shape).extent if params.get("turn") else shape.diff
    least = round(fingers(params) * (extent.width() + params.get("spacing", SPACING)), 3)
    return max(least, params.get("pitch") or 0.0)


def finger_offset(layout, params, finger):
    _, shape = unit_device(layout, params)
    return (finger - (fingers(params) - 1) / 2) * (shape.diff.width() + params.get("spacing", SPACING))


def source_stub(layout, params):
    """x of the first finger's source stub in a flat row, from the middle of its unit."""
    _, shape = unit_device(layout, params)
    return kit.snap(finger_offset(layout, params, 0)) + shape.left.center().x


def drain_stub(layout, params):
    """x of the last finger's drain stub in a flat row, from the middle of its unit."""
    _, shape = unit_device(layout, params)
    return kit.snap(finger_offset(layout, params, fingers(params) - 1)) + shape.right.center().x


def gate_stub(layout, params):
    """x of the gate stub of a turned row, from the middle of its unit."""
    _, shape = unit_device(layout, params)
    return turned_outline(shape).gate.center().x


def draw(layout, params):
    segments(params)
    fingers(params)
    return turned(layout, params) if params.get("turn") else flat(layout, params)


def tracks(cell, params, slots, base, left, right, step):
    """Lay one met2 track for each net of a channel, step +1 going up from base and -1 going down."""
    found = {}
    for slot, net in enumerate(slots):
        if net:
            y = base + step * (TRACK / 2 + slot * TRACK_PITCH)
            track = shapes.rect(cell, "met2", left, y - TRACK / 2, right, y + TRACK / 2)
            shapes.label(cell, "met2", net, track.left + 0.3, y)
            found[net] = y
    return found


def flat(layout, params):
    device, shape = unit_device(layout, params)
    cell = layout.create_cell(params["name"])
    rail, gate = params["rail"], params["gate"]
    units = {unit["name"]: unit for unit in params["units"]}
    step = pitch(layout, params)
    count = fingers(params)

    # Place the parallel fingers of each unit side by side in the middle of its pitch
    names, centers = [], []
    for position, name in enumerate(row(params)):
        for finger in range(count):
            x = kit.snap(position * step + finger_offset(layout, params, finger))
            mark(cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, 0))), name)
            names.append(name)
            centers.append(x)

    # Strap the gates below their pads and rise at the left end
    strap_top = shape.gate.bottom - STRAP_GAP
    strap_bottom = strap_top - STRAP
    riser_right = centers[0] + shape.left.left - 0.4
    riser_left = riser_right - RISER
    real = [x for x, name in zip(centers, names) if name != "dummy"]
    shapes.rect(cell, "met1", riser_left, strap_bottom, real[-1] + shape.gate.right, strap_top)
    for x in real:
        shapes.rect(cell, "met1", x + shape.gate.left, strap_top - 0.01, x + shape.gate.right, shape.gate.bottom + 0.01)

    # Tie each dummy's gate to its own source and drain
    for x, name in zip(centers, names):
        if name == "dummy":
            shapes.rect(cell, "met1", x + shape.left.left, shape.gate.bottom, x + shape.right.right, shape.gate.top)
            for column in (shape.left, shape.right):
                shapes.rect(cell, "met1", x + column.left, shape.gate.top - 0.01, x + column.right, column.bottom + 0.05)

    # Lay one met2 track for each net over the row
    slots = nets(params)
    base = max(params.get("channel") or 0.0, channel_base(layout, params))
    track_y = tracks(cell, params, slots, base, riser_left - 0.2, centers[-1] + shape.right.right + 0.2, 1)
    rail_edge = base + (len(slots) - 1) * TRACK_PITCH + TRACK + RAIL_MARGIN

    # Run a met1 stub from every contact to its track, or to the rail edge
    def stub(x1, x2, bottom, net):
        if net not in track_y:
            return shapes.rect(cell, "met1", x1, bottom, x2, rail_edge)
        y = track_y[net]
        shapes.rect(cell, "met1", x1, bottom, x2, y + shapes.PAD["via1"]["met1"] / 2)
        shapes.via(cell, "via1", (x1 + x2) / 2, y)
        return None

    rails = [stub(riser_left, riser_right, strap_bottom, gate)]
    for x, name in zip(centers, names):
        source, drain = (rail, rail) if name == "dummy" else (units[name]["source"], units[name]["drain"])
        for column, net in ((shape.left, source), (shape.right, drain)):
            rails.append(stub(x + column.left, x + column.right, column.top - 0.05, net))
    if rails := [piece for piece in rails if piece]:
        shapes.label(cell, "met1", rail, rails[0].center().x, rail_edge - 0.1)
    return cell


def turned(layout, params):
    device, unturned = unit_device(layout, params)
    shape = turned_outline(unturned)
    cell = layout.create_cell(params["name"])
    rail, gate = params["rail"], params["gate"]
    units = {unit["name"]: unit for unit in params["units"]}
    names = row(params)
    count = segments(params)
    step = pitch(layout, params)
    step_up = rise(layout, params)
    source, drain, bar = shape.left, shape.right, shape.gate

    # Place a column of segments for each unit and dummy, the first at the source end
    centers = [round(position * step, 3) for position in range(len(names))]
    for x, name in zip(centers, names):
        for segment in range(count):
            placed = cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DTrans.R90, x, round(segment * step_up, 3))))
            mark(placed, name)

    # Chain each segment's drain to the next one's source, and join the gate bars up the column
    top = (count - 1) * step_up
    for x in centers:
        for segment in range(count - 1):
            y = segment * step_up
            shapes.rect(cell, "met1", x + drain.left, y + drain.bottom, x + drain.right, y + step_up + source.top)
            shapes.rect(cell, "met1", x + bar.left, y + bar.top - 0.01, x + bar.right, y + step_up + bar.bottom + 0.01)

    # Tie each dummy's gate bars to its own sources and drains
    for x, name in zip(centers, names):
        if name != "dummy":
            continue
        shapes.rect(cell, "met1", x + bar.left, source.bottom, x + bar.right, top + drain.top)
        for segment in range(count):
            y = segment * step_up
            for strip in (source, drain):
                shapes.rect(cell, "met1", x + strip.right - 0.05, y + strip.bottom, x + bar.left + 0.01, y + strip.top)

    # Lay the drain channel above the row and the source channel below it
    left, right = centers[0] + shape.extent.left - 0.2, centers[-1] + shape.extent.right + 0.2
    above, below = nets(params, "top"), nets(params, "source")
    base = max(params.get("channel") or 0.0, channel_base(layout, params))
    floor = shape.extent.bottom - CHANNEL_GAP
    track_y = tracks(cell, params, above, base, left, right, 1)
    track_y |= {("source", net): y for net, y in tracks(cell, params, below, floor, left, right, -1).items()}
    rail_edge = floor - max(0.0, (len(below) - 1) * TRACK_PITCH + TRACK) - RAIL_MARGIN

    # Run a met1 stub from every contact end to its track, or down to the rail edge
    pad = shapes.PAD["via1"]["met1"]

    def stub(x1, x2, start, net, side):
        key = net if side == "top" else ("source", net)
        if key not in track_y:
            return shapes.rect(cell, "met1", x1, start, x2, rail_edge)
        y = track_y[key]
        shapes.rect(cell, "met1", x1, start, x2, y + (pad / 2 if side == "top" else -pad / 2))
        shapes.via(cell, "via1", (x1 + x2) / 2, y)
        return None

    # Drain stubs sit at the left end of the strip, or where a facing row's stub of the same net lands
    width = min(STUB, drain.width())
    middle = params.get("drain_at", drain.left + width / 2)
    if not drain.left <= middle <= drain.right:
        raise BuildError(f"mirror {params['name']}: a drain stub at x = {middle:.3f} um misses the drain")
    rails = []
    for x, name in zip(centers, names):
        net = rail if name == "dummy" else units[name]["source"]
        rails.append(stub(x + source.center().x - width / 2, x + source.center().x + width / 2, source.top - 0.05, net,
                          "source"))
        if name != "dummy":
            stub(x + middle - width / 2, x + middle + width / 2, top + drain.bottom + 0.05, units[name]["drain"], "top")
            if "gate_at" not in params:
                stub(x + bar.left, x + bar.right, top + bar.top - 0.05, gate, "top")
                continue

            # Jog over to a via placed elsewhere on the gate track
            y, at = track_y[gate], params["gate_at"]
            shapes.rect(cell, "met1", x + bar.left, top + bar.top - 0.05, x + bar.right, y + pad / 2)
            shapes.rect(cell, "met1", x + min(bar.left, at - pad / 2), y - pad / 2, x + max(bar.right, at + pad / 2), y + pad / 2)
            shapes.via(cell, "via1", x + at, y)
    if rails := [piece for piece in rails if piece]:
        shapes.label(cell, "met1", rail, rails[0].center().x, rail_edge + 0.1)
    return cell


def netlist(params):
    rail, bulk = params["rail"], params.get("bulk", params["rail"])
    model, w, l = params["model"], params["w"], params["l"]
    units = {unit["name"]: unit for unit in params["units"]}
    count, parallel = segments(params), fingers(params)
    ports = list(dict.fromkeys([net for side in ("top", "source") for net in nets(params, side) if net] + [rail, bulk]))
    lines = [f".subckt {params['name']} {' '.join(ports)}"]
    copies = {}
    for name in row(params):
        copies[name] = copies.get(name, 0) + 1
        if name == "dummy":
            drain = gate = source = rail
        else:
            drain, gate, source = units[name]["drain"], params["gate"], units[name]["source"]
        label = f"{name}_{copies[name]}"
        nodes = [source] + [f"{label}_n{k}" for k in range(1, count)] + [drain]
        if name == "dummy":
            nodes = [rail] * (count + 1)
        for finger in range(parallel):
            for segment in range(count):
                suffix = (f"_f{finger + 1}" if parallel > 1 else "") + (f"_{segment + 1}" if count > 1 else "")
                lines.append(f"X{label}{suffix} {nodes[segment + 1]} {gate} {nodes[segment]} {bulk} "
                             f"sky130_fd_pr__{model} L={l:g} W={w:g} nf=1 m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
