"""Row of single devices"""

import klayout.db as db

from hyatherm import BuildError
from hyatherm import draw as shapes
from hyatherm import kit, magic
from hyatherm.primitives import mirror

# Gap between diffusions, wide enough for a gate riser with its via pad between two contacts
SPACING = 0.8
RISER = 0.3
TRACK = 0.4
TRACK_PITCH = 0.8
CHANNEL_GAP = 0.4
TERMINALS = ("drain", "gate", "source")


def devices(params):
    """The row's devices in order, each with its model, W, L and the nets of its drain, gate and source."""
    name, rail = params["name"], params["rail"]
    found = []
    for device in params["devices"]:
        if missing := [key for key in ("name", "model", "w", "l") if key not in device]:
            raise BuildError(f"row {name}: a device lacks {', '.join(missing)}")
        if device.get("dummy"):
            device = device | dict.fromkeys(TERMINALS, rail)
        elif missing := [key for key in TERMINALS if key not in device]:
            raise BuildError(f"row {name}: {device['name']} lacks {', '.join(missing)}")
        found.append(device)
    if len({device["model"].startswith("pfet") for device in found}) > 1:
        raise BuildError(f"row {name}: nfets and pfets cannot share one row")
    return found


def nets(params):
    """Track nets in channel order from the row up, None for a slot that no device uses."""
    used = list(dict.fromkeys(device[key] for device in devices(params) for key in TERMINALS))
    given = params.get("tracks") or sorted(used)
    if missing := [net for net in used if net not in given]:
        raise BuildError(f"row {params['name']}: no track is given for {', '.join(missing)}")
    return [net if net in used else None for net in given]


def draw(layout, params):
    listed = devices(params)
    slots = nets(params)
    cell = layout.create_cell(params["name"])
    pad = shapes.PAD["via1"]["met1"]

    # Place the devices left to right with their diffusions on y = 0
    placed, right = [], None
    for device in listed:
        unit = magic.place(layout, device["model"], device["w"], device["l"])
        shape = magic.outline(unit)
        x = -shape.diff.left if right is None else right + SPACING - shape.diff.left
        trans = db.DTrans(kit.snap(x), kit.snap(-shape.diff.bottom))
        mirror.mark(cell.insert(db.DCellInstArray(unit.cell_index(), trans)), "dummy" if device.get("dummy") else device["name"])
        placed.append((device, shape, trans))
        right = trans.disp.x + shape.diff.right

    # Fill the nwell along a row of pfets, because the devices' own wells lie closer than the well spacing
    layer = shapes.index(layout, "nwell")
    wells = [(trans, shape.cell.dbbox_per_layer(layer)) for _, shape, trans in placed]
    if wells := [trans * box for trans, box in wells if not box.empty()]:
        shapes.rect(cell, "nwell", min(well.left for well in wells), min(well.bottom for well in wells),
                    max(well.right for well in wells), max(well.top for well in wells))

    # Lay one met2 track for each net over the row
    base = max((trans * shape.extent).top for _, shape, trans in placed) + CHANNEL_GAP
    left = (placed[0][2] * placed[0][1].diff).left - SPACING
    track_y = {}
    for slot, net in enumerate(slots):
        if net:
            y = base + TRACK / 2 + slot * TRACK_PITCH
            shapes.rect(cell, "met2", left, y - TRACK / 2, right + SPACING, y + TRACK / 2)
            shapes.label(cell, "met2", net, left + 0.3, y)
            track_y[net] = y

    def stub(x1, x2, bottom, net):
        y = track_y[net]
        shapes.rect(cell, "met1", x1, bottom, x2, y + pad / 2)
        shapes.via(cell, "via1", (x1 + x2) / 2, y)

    for device, shape, trans in placed:
        x, y = trans.disp.x, trans.disp.y
        source, drain, gate = shape.left, shape.right, shape.gate

        # Run a met1 stub from the source and drain contacts to their tracks
        for column, net in ((source, device["source"]), (drain, device["drain"])):
            stub(x + column.left, x + column.right, y + column.top - 0.05, net)

        # Tie a dummy's gate to its own source and drain
        if device.get("dummy"):
            shapes.rect(cell, "met1", x + source.left, y + gate.bottom, x + drain.right, y + gate.top)
            for column in (source, drain):
                shapes.rect(cell, "met1", x + column.left, y + gate.top - 0.01, x + column.right,
                            y + column.bottom + 0.05)
            continue

        # Bring the gate out under the source and up the gap on its left
        middle = x + shape.diff.left - SPACING / 2
        shapes.rect(cell, "met1", middle - RISER / 2, y + gate.bottom, x + gate.left + 0.01, y + gate.top)
        stub(middle - RISER / 2, middle + RISER / 2, y + gate.bottom, device["gate"])
    return cell


def netlist(params):
    bulk = params.get("bulk", params["rail"])
    ports = [net for net in nets(params) if net]
    lines = [f".subckt {params['name']} {' '.join(ports + ([bulk] if bulk not in ports else []))}"]
    for device in devices(params):
        lines.append(f"X{device['name']} {device['drain']} {device['gate']} {device['source']} {bulk} "
                     f"sky130_fd_pr__{device['model']} L={device['l']:g} W={device['w']:g} nf=1 m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
