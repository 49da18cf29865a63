"""Rail devices of the PTAT core"""

import math

import klayout.db as db

from hyatherm import BuildError, kit, magic
from hyatherm import draw as shapes
from hyatherm.primitives import ring, stack

TOP = "tsense_rail"
FIELDS = ("model", "segments", "w", "l")
KINDS = {"Mnat": "nfet", "Mhv": "pfet"}

MARGIN = 0.6
TRACK = 0.4
TRACK_PITCH = 0.8
WELL_INSET = 1.5
WELL_GAP = 0.3
WELL_ENCLOSURE = kit.RULES["nwell.tap_enclosure"]
OUTSIDE = ring.WIDTH + kit.RULES["implant.tap_enclosure"]
PAD = shapes.PAD["via1"]["met2"]


def sizes(devices):
    """Mnat and Mhv of the cores' sizing, refused when an entry or a key is missing."""
    found = {}
    for key, kind in KINDS.items():
        if key not in devices:
            raise BuildError(f"the cores' sizing lacks {key}, which the rail cell places")
        device = devices[key]
        if missing := [field for field in FIELDS if field not in device]:
            raise BuildError(f"{key} in the cores' sizing lacks {', '.join(missing)}")
        if not str(device["model"]).startswith(kind):
            raise BuildError(f"{key} is {device['model']}, which is no {kind} model")
        if int(device["segments"]) < 1:
            raise BuildError(f"{key} needs at least one segment, not {device['segments']}")
        found[key] = device
    return found


def plan(devices):
    found = sizes(devices)

    # Keep every segment one finger of the sizing's W and L, so that the whole chain stays in one model bin
    def size(key):
        device = found[key]
        return {"model": device["model"], "w": float(device["w"]), "l": float(device["l"]), "count": int(device["segments"])}

    native = size("Mnat") | {"name": f"{TOP}_native", "top": "vdd", "gate": "rg", "bottom": "rail", "bulk": "vss"}
    hvt = size("Mhv") | {"name": f"{TOP}_hvt", "top": "rg", "gate": "vss", "bottom": "vss", "bulk": "rg"}
    return native, hvt


def arrange(layout, native, hvt):
    """Devices per row of each stack for the smallest cell that is no taller than it is wide."""
    native_x, native_y = stack.pitches(layout, native)
    hvt_x, hvt_y = stack.pitches(layout, hvt)
    tap_ring = 2 * (MARGIN + ring.WIDTH)
    well_ring = tap_ring + 2 * WELL_ENCLOSURE
    channel = 3 * TRACK_PITCH + ring.WIDTH + WELL_GAP

    # Estimate each cell from the pitches and keep the smallest one
    best = None
    for per_native in range(1, native["count"] + 1):
        for per_hvt in range(1, hvt["count"] + 1):
            width = max(per_native * native_x + tap_ring, per_hvt * hvt_x + well_ring + 2 * (WELL_INSET - OUTSIDE))
            height = (math.ceil(native["count"] / per_native) * native_y + math.ceil(hvt["count"] / per_hvt) * hvt_y
                      + channel + tap_ring + well_ring + WELL_INSET - OUTSIDE)
            if height > width:
                continue
            score = (round(width * height, 3), -per_native, -per_hvt)
            if best is None or score < best[0]:
                best = (score, per_native, per_hvt)
    if best is None:
        raise BuildError("no arrangement of the rail stacks gives a cell that is no taller than it is wide")
    return best[1], best[2]


def place(top, cell, x, y):
    trans = db.DTrans(kit.snap(x), kit.snap(y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return db.DCplxTrans(trans)


def track(top, net, left, right, y):
    """A horizontal met2 port track from the cell's left edge, labelled with its net."""
    piece = shapes.rect(top, "met2", left, y - TRACK / 2, right, y + TRACK / 2)
    shapes.label(top, "met2", net, left + TRACK / 2, y)
    return piece


def tie_gate(top, chain, trans, params):
    """Join the bottom end of a chain to the gate bar under its row, as the stack does for a diode's top end."""
    device = magic.outline(magic.place(top.layout(), params["model"], params["w"], params["l"]))
    end = shapes.port(chain, params["bottom"], trans, "met1")
    row_y = end.bottom - device.left.bottom
    bar_bottom, bar_top = row_y + device.gate.bottom - stack.BAR_EXTRA, row_y + device.gate.top

    # Find the end's contact and the near end of the bar from the side that the chain leaves on
    if end.left <= (trans * chain.dbbox()).left + 0.01:
        contact = db.DBox(end.right - device.left.width(), end.bottom, end.right, end.top)
        bar_end = contact.left - device.left.left + device.gate.left
        shapes.rect(top, "met1", contact.left, bar_bottom, bar_end + 0.01, bar_top)
    else:
        contact = db.DBox(end.left, end.bottom, end.left + device.right.width(), end.top)
        bar_end = contact.left - device.right.left + device.gate.right
        shapes.rect(top, "met1", bar_end - 0.01, bar_bottom, contact.right, bar_top)
    shapes.rect(top, "met1", contact.left, bar_top - 0.01, contact.right, contact.bottom + 0.05)


def draw(layout, devices):
    native, hvt = plan(devices)
    native["per_row"], hvt["per_row"] = arrange(layout, native, hvt)
    top = layout.create_cell(TOP)
    cells = {"native": stack.draw(layout, native), "hvt": stack.draw(layout, hvt)}
    trans = {"native": place(top, cells["native"], 0.0, 0.0)}
    native_box = trans["native"] * cells["native"].dbbox()
    hvt_box = cells["hvt"].dbbox()

    # Take the tracks under the native's lowest gate bar, rg on the bar itself
    spine = shapes.port(cells["native"], "rg", trans["native"], "met2")
    rg_y = kit.snap(spine.bottom + PAD / 2)
    rail_y = kit.snap(rg_y - TRACK_PITCH)
    vss_y = kit.snap(rail_y - TRACK_PITCH)
    bar_y = rail_y

    # Fit the n-ring under the tap bar, with its well a gap below the bar
    well_top = bar_y - ring.WIDTH / 2 - WELL_GAP
    nring_top = well_top - WELL_ENCLOSURE - ring.WIDTH
    hvt_y = nring_top - MARGIN - hvt_box.top

    # Centre the n-ring under the native, its well at least WELL_INSET inside the cell on every side
    well_width = hvt_box.width() + 2 * (MARGIN + ring.WIDTH + WELL_ENCLOSURE)
    inner = max(native_box.width() + 2 * MARGIN, well_width + 2 * (WELL_INSET - OUTSIDE))
    pring_left = kit.snap(native_box.center().x - inner / 2)
    pring_right = kit.snap(pring_left + inner)
    well_left = (pring_left + pring_right) / 2 - well_width / 2
    hvt_x = well_left + WELL_ENCLOSURE + ring.WIDTH + MARGIN - hvt_box.left
    trans["hvt"] = place(top, cells["hvt"], hvt_x, hvt_y)
    hvt_box = trans["hvt"] * cells["hvt"].dbbox()
    nring_box = [kit.snap(hvt_box.left - MARGIN), kit.snap(hvt_box.bottom - MARGIN),
                 kit.snap(hvt_box.right + MARGIN), kit.snap(hvt_box.top + MARGIN)]
    well_bottom = nring_box[1] - ring.WIDTH - WELL_ENCLOSURE

    # Bring vdd up from the native's top tab
    vdd_tab = shapes.port(cells["native"], "vdd", trans["native"], "met1")
    vdd_x, vdd_y = vdd_tab.center().x, vdd_tab.top - PAD / 2
    shapes.via(top, "via1", vdd_x, vdd_y)

    # Close the p-ring around both stacks, with a tap bar between them
    pring_box = [pring_left, kit.snap(well_bottom - (WELL_INSET - OUTSIDE)), pring_right,
                 kit.snap(max(native_box.top, vdd_y + TRACK / 2) + MARGIN)]
    rings = {"pring": {"name": f"{TOP}_pring", "kind": "p", "box": pring_box, "net": "vss", "bars": [bar_y]},
             "nring": {"name": f"{TOP}_nring", "kind": "n", "box": nring_box, "net": "rg"}}
    for key, params in rings.items():
        trans[key] = place(top, ring.draw(layout, params), 0.0, 0.0)

    # Fill nsdm over the native's part of the p-ring only, and psdm inside the n-ring
    shapes.rect(top, "nsdm", *ring.fills(rings["pring"])[-1])
    for piece in ring.fills(rings["nring"]):
        shapes.rect(top, "psdm", *piece)
    left = pring_box[0] - OUTSIDE

    # Tie the hvt chain's top end to the n-ring and its bottom end to its gate bars
    hvt_tab = shapes.port(cells["hvt"], "rg", trans["hvt"], "met1")
    shapes.rect(top, "met1", hvt_tab.left, hvt_tab.top - 0.01, hvt_tab.right, nring_box[3] + ring.WIDTH / 2)
    tie_gate(top, cells["hvt"], trans["hvt"], hvt)

    # Drop rg from the native's gate bar onto the n-ring over the hvt tab
    link_x = hvt_tab.center().x
    shapes.rect(top, "met1", link_x - TRACK / 2, nring_box[3] + ring.WIDTH / 2, link_x + TRACK / 2, rg_y)
    shapes.via(top, "via1", link_x, rg_y)

    # Run the rail end down beside the native's last gate bar
    exit_box = shapes.port(cells["native"], "rail", trans["native"], "met1")
    if exit_box.right >= native_box.right - 0.01:
        rail_x = exit_box.right - PAD / 2
    else:
        rail_x = exit_box.left + PAD / 2
    shapes.rect(top, "met1", rail_x - PAD / 2, rail_y - PAD / 2, rail_x + PAD / 2, exit_box.top)
    shapes.via(top, "via1", rail_x, rail_y)

    # Lift the hvt gate spine to the vss track and tie the track to the p-ring
    hvt_spine = shapes.port(cells["hvt"], "vss", trans["hvt"], "met2")
    vss_x = hvt_spine.center().x
    shapes.rect(top, "met2", hvt_spine.left, hvt_spine.top - 0.01, hvt_spine.right, vss_y + TRACK / 2)
    shapes.via(top, "via1", pring_box[0] - ring.WIDTH / 2, vss_y)

    # Draw the port tracks from the left edge
    track(top, "vdd", left, vdd_x + PAD / 2, vdd_y)
    track(top, "rg", left, link_x + PAD / 2, rg_y)
    track(top, "rail", left, rail_x + PAD / 2, rail_y)
    track(top, "vss", left, vss_x + PAD / 2, vss_y)
    return top
