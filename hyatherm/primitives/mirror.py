"""Ratioed current mirror in one row"""

import klayout.db as db

from hyatherm import BuildError
from hyatherm import draw as shapes
from hyatherm import magic

SPACING = 0.4
RISER = 0.3
STRAP = 0.3
STRAP_GAP = 0.2
TRACK = 0.4
TRACK_PITCH = 0.8
CHANNEL_GAP = 0.4
RAIL_MARGIN = 0.4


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


def row(params):
    dummies = ["dummy"] * int(params.get("dummies", 1))
    return dummies + order(params["units"]) + dummies


def nets(params):
    """Track nets in channel order from the row outward, None for a slot that this row leaves empty."""
    rail = params["rail"]
    used = [params["gate"]] + [unit[end] for unit in params["units"] for end in ("drain", "source")]
    used = [net for net in dict.fromkeys(used) if net != rail]
    given = params.get("tracks") or sorted(used)
    if missing := [net for net in used if net not in given]:
        raise BuildError(f"mirror {params['name']}: no track is given for {', '.join(missing)}")
    return [net if net in used else None for net in given]


def unit_device(layout, params):
    cell = magic.place(layout, params["model"], params["w"], params["l"])
    return cell, magic.outline(cell)


def channel_base(layout, params):
    """The lowest y at which the channel can start over this row."""
    _, shape = unit_device(layout, params)
    return shape.extent.top + CHANNEL_GAP


def draw(layout, params):
    device, shape = unit_device(layout, params)
    cell = layout.create_cell(params["name"])
    rail, gate = params["rail"], params["gate"]
    units = {unit["name"]: unit for unit in params["units"]}
    names = row(params)
    pitch = shape.diff.width() + params.get("spacing", SPACING)

    # Place one device for each unit and dummy
    centers = []
    for position in range(len(names)):
        x = round(position * pitch, 3)
        cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, 0)))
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
    track_y = {net: base + TRACK / 2 + slot * TRACK_PITCH for slot, net in enumerate(slots) if net}
    rail_edge = base + (len(slots) - 1) * TRACK_PITCH + TRACK + RAIL_MARGIN
    left, right = riser_left - 0.2, centers[-1] + shape.right.right + 0.2
    for net, y in track_y.items():
        track = shapes.rect(cell, "met2", left, y - TRACK / 2, right, y + TRACK / 2)
        shapes.label(cell, "met2", net, track.left + 0.3, y)

    # Run a met1 stub from every contact to its track, or to the rail edge
    def stub(x1, x2, bottom, net):
        if net == rail:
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


def netlist(params):
    rail, bulk = params["rail"], params.get("bulk", params["rail"])
    model, w, l = params["model"], params["w"], params["l"]
    units = {unit["name"]: unit for unit in params["units"]}
    ports = list(dict.fromkeys([net for net in nets(params) if net] + [rail, bulk]))
    lines = [f".subckt {params['name']} {' '.join(ports)}"]
    copies = {}
    for name in row(params):
        copies[name] = copies.get(name, 0) + 1
        if name == "dummy":
            drain = gate = source = rail
        else:
            drain, gate, source = units[name]["drain"], params["gate"], units[name]["source"]
        lines.append(f"X{name}_{copies[name]} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} L={l:g} W={w:g} nf=1 m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
