"""Tap rings: n-tap in nwell, p-tap in the substrate"""

from hyatherm import BuildError
from hyatherm import draw as shapes
from hyatherm import kit

WIDTH = kit.snap(kit.RULES["licon.size"] + 2 * kit.RULES["tap.licon_enclosure"])
PITCH = 0.5
KINDS = {"n": "nsdm", "p": "psdm"}


def sides(x1, y1, x2, y2, width):
    """Four rectangles that close a ring of the given width around the box."""
    return [
        (x1 - width, y1 - width, x2 + width, y1),
        (x1 - width, y2, x2 + width, y2 + width),
        (x1 - width, y1, x1, y2),
        (x2, y1, x2 + width, y2),
    ]


def bars(params):
    """Tap bars across the box, each as a rectangle from side to side of the ring."""
    x1, y1, x2, y2 = params["box"]
    width = params.get("width", WIDTH)
    found = []
    for y in sorted(params.get("bars", [])):
        bottom, top = kit.snap(y - width / 2), kit.snap(y - width / 2) + width
        if bottom < y1 + 0.5 or top > y2 - 0.5:
            raise BuildError(f"ring {params['name']}: a bar at y = {y:.3f} um is not inside the box")
        found.append((x1, bottom, x2, top))
    return found


def draw(layout, params):
    kind = params["kind"]
    if kind not in KINDS:
        raise BuildError(f"ring {params['name']}: kind must be n or p, not {kind}")
    x1, y1, x2, y2 = params["box"]
    width = params.get("width", WIDTH)
    if x2 - x1 < 1 or y2 - y1 < 1:
        raise BuildError(f"ring {params['name']}: the box inside is under 1 um")
    cell = layout.create_cell(params["name"])

    # Draw tap, li and met1 on one outline, and tap and li alone on each bar, so that met1 can cross it
    for name in ("tap", "li", "met1"):
        for piece in sides(x1, y1, x2, y2, width):
            shapes.rect(cell, name, *piece)
    for piece in bars(params):
        for name in ("tap", "li"):
            shapes.rect(cell, name, *piece)

    # Cover the tap with its implant, and an n-ring with nwell
    margin = kit.RULES["implant.tap_enclosure"]
    for piece in sides(x1 + margin, y1 + margin, x2 - margin, y2 - margin, width + 2 * margin):
        shapes.rect(cell, KINDS[kind], *piece)
    for left, bottom, right, top in bars(params):
        shapes.rect(cell, KINDS[kind], left, bottom - margin, right, top + margin)
    if kind == "n":
        grow = width + kit.RULES["nwell.tap_enclosure"]
        shapes.rect(cell, "nwell", x1 - grow, y1 - grow, x2 + grow, y2 + grow)

    # Set the contacts on the centre line, each mcon between two licons
    middle = width / 2
    for offset, cut in ((0.0, "licon"), (PITCH / 2, "mcon")):
        size = kit.RULES[f"{cut}.size"]
        for x, y in centre_points(x1 - middle, y1 - middle, x2 + middle, y2 + middle, offset):
            shapes.rect(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for left, bottom, right, top in bars(params):
        x, y, half = left + PITCH, (bottom + top) / 2, kit.RULES["licon.size"] / 2
        while x <= right - PITCH + 1e-9:
            shapes.rect(cell, "licon", x - half, y - half, x + half, y + half)
            x += PITCH

    # Label the bottom side
    bottom = sides(x1, y1, x2, y2, width)[0]
    shapes.label(cell, "met1", params["net"], (x1 + x2) / 2, (bottom[1] + bottom[3]) / 2)
    return cell


def centre_points(left, bottom, right, top, offset):
    """Cut centres around a rectangle's outline, PITCH apart and shifted by offset."""
    points = []
    for start, stop, fixed, horizontal in ((left, right, bottom, True), (left, right, top, True),
                                           (bottom, top, left, False), (bottom, top, right, False)):
        position = start + offset + (0.0 if horizontal else PITCH)
        last = stop if horizontal else stop - 0.75 * PITCH
        while position <= last + 1e-9:
            points.append((kit.snap(position), kit.snap(fixed)) if horizontal else (kit.snap(fixed), kit.snap(position)))
            position += PITCH
    return sorted(set(points))


def inside(params):
    """The edge of the ring's implant on the inside, where a fill of the other implant can start."""
    x1, y1, x2, y2 = params["box"]
    margin = kit.RULES["implant.tap_enclosure"]
    return x1 + margin, y1 + margin, x2 - margin, y2 - margin


def fills(params):
    """The inside of the ring cut at its bars: boxes for a fill of the other implant."""
    x1, y1, x2, y2 = inside(params)
    margin = kit.RULES["implant.tap_enclosure"]
    pieces, bottom = [], y1
    for _, low, _, high in bars(params):
        pieces.append((x1, bottom, x2, low - margin))
        bottom = high + margin
    return pieces + [(x1, bottom, x2, y2)]


def netlist(params):
    return f".subckt {params['name']} {params['net']}\n.ends\n"
