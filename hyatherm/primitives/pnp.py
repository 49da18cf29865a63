"""1:8 array of vertical PNPs"""

import dataclasses

import klayout.db as db

from hyatherm import BuildError
from hyatherm import draw as shapes
from hyatherm import kit, magic

SIDE = 3
CENTRE = (1, 1)
BASE_METAL = 0.3
BASE_LINK = 0.6
BASE_CUT_PITCH = 0.5
STRAP = 1.0
VIA_PITCH = 0.5
ESCAPE = 0.8


@dataclasses.dataclass(frozen=True)
class Unit:
    """Where the fixed device's terminals lie, in its own um."""
    cell: db.Cell
    emitter: db.DBox
    base_outer: db.DBox
    base_inner: db.DBox
    collector_outer: db.DBox
    collector_inner: db.DBox
    extent: db.DBox


def ring_boxes(region, dbu):
    """(outer, hole) of each ring in a merged region, largest first."""
    found = []
    for polygon in region.each():
        if polygon.holes() != 1:
            continue
        hole = db.Polygon(list(polygon.each_point_hole(0))).bbox()
        found.append((polygon.bbox().to_dtype(dbu), hole.to_dtype(dbu)))
    return sorted(found, key=lambda pair: -pair[0].width())


def unit_outline(cell):
    layout = cell.layout()
    taps = ring_boxes(shapes.region(cell, "tap"), layout.dbu)
    metal = list(shapes.region(cell, "met1").each())
    if len(taps) != 2 or len(metal) != 1:
        raise BuildError(f"{cell.name} is not a PNP with a collector ring, a base ring and metal on its emitter")
    (collector_outer, collector_inner), (base_outer, base_inner) = taps
    emitter = metal[0].bbox().to_dtype(layout.dbu)
    if not base_inner.contains(emitter.p1) or not base_inner.contains(emitter.p2):
        raise BuildError(f"{cell.name}: the emitter metal is not inside the base ring")
    return Unit(cell, emitter, base_outer, base_inner, collector_outer, collector_inner, cell.dbbox())


def unit_device(layout, params):
    cell = magic.place(layout, params["model"])
    return cell, unit_outline(cell)


def positions(params):
    """(column, row) of every unit, the centre unit first."""
    side = int(params.get("side", SIDE))
    if side != SIDE:
        raise BuildError(f"pnp {params['name']}: only a {SIDE} x {SIDE} array is drawn, not {side} x {side}")
    others = [(column, row) for row in range(SIDE) for column in range(SIDE) if (column, row) != CENTRE]
    return [CENTRE] + others


def pitch(unit):
    """Unit pitch: the device's own cells abutted, their implant edges shared."""
    return kit.snap(unit.extent.width())


def cuts_along(start, stop, step):
    """Centres of cuts from start to stop, step apart, centred in the span."""
    count = int((stop - start) // step) + 1
    first = (start + stop - (count - 1) * step) / 2
    return [kit.snap(first + k * step) for k in range(count)]


def base_ring(cell, unit, x, y):
    """A met1 ring over the base tap, with a cut to li every BASE_CUT_PITCH along each side."""
    middle = (unit.base_outer.left + unit.base_inner.left) / 2
    half = BASE_METAL / 2
    left, right = x + middle, x + unit.extent.width() - middle
    bottom, top = y + middle, y + unit.extent.height() - middle
    for x1, y1, x2, y2 in ((left - half, bottom - half, right + half, bottom + half),
                           (left - half, top - half, right + half, top + half),
                           (left - half, bottom - half, left + half, top + half),
                           (right - half, bottom - half, right + half, top + half)):
        shapes.rect(cell, "met1", x1, y1, x2, y2)
    size = kit.RULES["mcon.size"]
    inner = unit.base_inner
    for along in cuts_along(inner.left + 0.2, inner.right - 0.2, BASE_CUT_PITCH):
        for cx, cy in ((x + along, bottom), (x + along, top), (left, y + along), (right, y + along)):
            shapes.rect(cell, "mcon", cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
    return db.DBox(left, bottom, right, top)


def emitter_pad(cell, unit, x, y):
    """Via1 over the emitter metal and a met2 pad of the same size."""
    pad = unit.emitter.moved(x, y)
    shapes.fill(cell, "met2", pad)
    margin = shapes.PAD["via1"]["met1"] / 2 + 0.05
    size = shapes.CUT["via1"]
    for cx in cuts_along(pad.left + margin, pad.right - margin, VIA_PITCH):
        for cy in cuts_along(pad.bottom + margin, pad.top - margin, VIA_PITCH):
            shapes.rect(cell, "via1", cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
    return pad


def strap(cell, metal, one, other, width):
    """A straight strap between two pads side by side or one above the other."""
    if abs(one.center().y - other.center().y) < 1e-6:
        y = one.center().y
        left, right = sorted((one, other), key=lambda pad: pad.left)
        return shapes.rect(cell, metal, left.right - 0.01, y - width / 2, right.left + 0.01, y + width / 2)
    x = one.center().x
    low, high = sorted((one, other), key=lambda pad: pad.bottom)
    return shapes.rect(cell, metal, x - width / 2, low.top - 0.01, x + width / 2, high.bottom + 0.01)


# Outer units joined in a C open between the top middle and the top right unit, where e1 leaves
E8_CHAIN = [(1, 2), (0, 2), (0, 1), (0, 0), (1, 0), (2, 0), (2, 1), (2, 2)]


def draw(layout, params):
    device, unit = unit_device(layout, params)
    cell = layout.create_cell(params["name"])
    step = pitch(unit)
    size = SIDE * step

    # Place the units on a square grid, the device cells abutted
    origins = {}
    for column, row in positions(params):
        x, y = kit.snap(column * step), kit.snap(row * step)
        cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, y)))
        origins[column, row] = (x, y)

    # Join the collector rings of neighbours with tap, because two tap rings closer than 0.27 um break the rule
    ring = unit.collector_outer
    reach = unit.extent.width() - ring.right + 0.2
    for k in range(1, SIDE):
        middle = k * step
        shapes.rect(cell, "tap", middle - reach, ring.bottom, middle + reach, size - ring.bottom)
        shapes.rect(cell, "tap", ring.left, middle - reach, size - ring.left, middle + reach)

    # Strap every base ring on met1 and join neighbours across the collector rings
    bases = {key: base_ring(cell, unit, x, y) for key, (x, y) in origins.items()}
    for column in range(SIDE):
        for row in range(SIDE):
            here = bases[column, row]
            if column + 1 < SIDE:
                there = bases[column + 1, row]
                shapes.rect(cell, "met1", here.right, here.center().y - BASE_LINK / 2, there.left,
                            here.center().y + BASE_LINK / 2)
            if row + 1 < SIDE:
                there = bases[column, row + 1]
                shapes.rect(cell, "met1", here.center().x - BASE_LINK / 2, here.top, here.center().x + BASE_LINK / 2,
                            there.bottom)

    # Lift every emitter to a met2 pad and chain the eight outer pads
    pads = {key: emitter_pad(cell, unit, x, y) for key, (x, y) in origins.items()}
    for one, other in zip(E8_CHAIN, E8_CHAIN[1:]):
        strap(cell, "met2", pads[one], pads[other], STRAP)

    # Run e1 right from the centre pad, then up between the top middle and top right units to the array's edge
    centre = pads[CENTRE]
    lane = kit.snap((pads[1, 2].right + pads[2, 2].left) / 2)
    edge = size
    shapes.rect(cell, "met2", centre.right - 0.01, centre.center().y - STRAP / 2, lane + ESCAPE / 2,
                centre.center().y + STRAP / 2)
    shapes.rect(cell, "met2", lane - ESCAPE / 2, centre.center().y - STRAP / 2, lane + ESCAPE / 2, edge)

    # Bring e8 and the base up to the array's top edge on met2 too
    top_middle = pads[1, 2]
    shapes.rect(cell, "met2", top_middle.center().x - ESCAPE / 2, top_middle.top - 0.01,
                top_middle.center().x + ESCAPE / 2, edge)
    base_top = bases[0, 2]
    via_x = kit.snap(base_top.center().x)
    shapes.via(cell, "via1", via_x, base_top.top)
    shapes.rect(cell, "met2", via_x - ESCAPE / 2, base_top.top - shapes.PAD["via1"]["met2"] / 2, via_x + ESCAPE / 2, edge)

    # Label the nets on met2 near the top edge, and vss on a collector ring
    label_y = edge - 0.3
    shapes.label(cell, "met2", params["ports"]["e1"], lane, label_y)
    shapes.label(cell, "met2", params["ports"]["e8"], top_middle.center().x, label_y)
    shapes.label(cell, "met2", params["ports"]["b"], via_x, label_y)
    tab = shapes.rect(cell, "li", ring.left, unit.extent.height() / 2 - 0.5, unit.collector_inner.left,
                      unit.extent.height() / 2 + 0.5)
    shapes.label(cell, "li", params["ports"]["c"], tab.center().x, tab.center().y)
    return cell


def netlist(params):
    names = params["ports"]
    e1, e8, base, collector = names["e1"], names["e8"], names["b"], names["c"]
    lines = [f".subckt {params['name']} {e1} {e8} {base} {collector}"]
    for number, key in enumerate(positions(params), 1):
        emitter = e1 if key == CENTRE else e8
        lines.append(f"XQ{number} {collector} {base} {emitter} sky130_fd_pr__{params['model']}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
