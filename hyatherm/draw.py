"""Shapes, vias and labels in klayout.db"""

import math
from pathlib import Path

import klayout.db as db

from hyatherm import BuildError
from hyatherm import kit

DBU = 0.001

# Square pads around one cut, each wide enough for its enclosure and area rules
CUT = {cut: kit.RULES[f"{cut}.size"] for cut in kit.CUTS}
PAD = {
    "mcon": {"li": kit.snap_up(max(CUT["mcon"], math.sqrt(kit.RULES["li.area"]))),
             "met1": kit.snap(CUT["mcon"] + 2 * kit.RULES["met1.mcon_enclosure"])},
    "via1": {metal: kit.snap(CUT["via1"] + 2 * kit.RULES["via1.enclosure"]) for metal in ("met1", "met2")},
    "via2": {"met2": kit.snap(CUT["via2"] + 2 * kit.RULES["via2.enclosure_below"]),
             "met3": kit.snap_up(max(CUT["via2"] + 2 * kit.RULES["via2.enclosure_above"], math.sqrt(kit.RULES["met3.area"])))},
}


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def index(layout, name, purpose=None):
    number, datatype = kit.layer(name, purpose)
    return layout.layer(number, datatype)


def box(x1, y1, x2, y2):
    return db.DBox(kit.snap(min(x1, x2)), kit.snap(min(y1, y2)), kit.snap(max(x1, x2)), kit.snap(max(y1, y2)))


def rect(cell, name, x1, y1, x2, y2, purpose=None):
    shape = box(x1, y1, x2, y2)
    if shape.width() <= 0 or shape.height() <= 0:
        raise BuildError(f"empty {name} rectangle at ({x1:.3f}, {y1:.3f})")
    cell.shapes(index(cell.layout(), name, purpose)).insert(shape)
    return shape


def fill(cell, name, shape, purpose=None):
    return rect(cell, name, shape.left, shape.bottom, shape.right, shape.top, purpose)


def wire(cell, name, points, width):
    """A Manhattan path drawn as rectangles with square ends."""
    half = width / 2
    drawn = []
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise BuildError(f"{name} wire from ({x1}, {y1}) to ({x2}, {y2}) is not Manhattan")
        drawn.append(rect(cell, name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half))
    return drawn


def via(cell, cut, x, y):
    """One cut with its pads on the metals below and above."""
    size = CUT[cut]
    rect(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for metal, pad in PAD[cut].items():
        rect(cell, metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def stack(cell, x, y, bottom, top):
    """Cuts from one metal up to another at one point, for example met1 to met3."""
    metals = list(kit.METALS)
    low, high = metals.index(bottom), metals.index(top)
    if high <= low:
        raise BuildError(f"a via stack must go up, not from {bottom} to {top}")
    for cut, (below, _) in kit.CUTS.items():
        if low <= metals.index(below) < high:
            via(cell, cut, x, y)


def label(cell, name, text, x, y):
    cell.shapes(index(cell.layout(), name, kit.LABEL_PURPOSE)).insert(db.DText(text, kit.snap(x), kit.snap(y)))


def pin(cell, name, text, shape):
    """A port: pin shape and label over metal that is drawn already."""
    fill(cell, name, shape, kit.PIN_PURPOSE)
    center = shape.center()
    label(cell, name, text, center.x, center.y)


def ports(cell, trans=None, deep=False):
    """{label: [(metal, box in the parent's um)]} for the labels in cell itself.

    Each box is the largest of the cell's own rectangles under the label, or with deep, the bounding box of the
    merged metal of the whole hierarchy there.
    """
    layout = cell.layout()
    trans = trans or db.DCplxTrans()
    found = {}
    for metal in kit.METALS:
        number, _ = kit.LAYERS[metal]
        texts = layout.find_layer(number, kit.LABEL_PURPOSE)
        if texts is None:
            continue
        if deep:
            drawn = [polygon.to_dtype(layout.dbu) for polygon in region(cell, metal).each()]
        else:
            drawn = [db.DPolygon(shape.dbox) for shape in cell.shapes(index(layout, metal)).each() if shape.is_box()]
        for shape in cell.shapes(texts).each(db.Shapes.STexts):
            text = shape.dtext
            under = [piece for piece in drawn if piece.inside(db.DPoint(text.x, text.y))]
            if not under:
                raise BuildError(f"label {text.string} in {cell.name} lies on no {metal}")
            largest = max(under, key=lambda piece: piece.area())
            found.setdefault(text.string, []).append((metal, trans * largest.bbox()))
    return found


def port(cell, text, trans=None, metal=None):
    """The one box under a label, optionally on a given metal."""
    pieces = [(name, shape) for name, shape in ports(cell, trans).get(text, []) if metal in (None, name)]
    if not pieces:
        raise BuildError(f"{cell.name} has no port {text}" + (f" on {metal}" if metal else ""))
    return pieces[0][1]


def write(top, output):
    """Write a top cell and every cell that it places to a GDS file."""
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    top.layout().write(str(output), options)
    return output


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(index(cell.layout(), name))).merged()


def read_top(path, error=BuildError):
    """A layout file and its one top cell, raising error for a missing or unreadable file."""
    path = Path(path)
    if not path.is_file():
        raise error(f"layout {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise error(f"{path}: not a readable layout ({str(problem).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise error(f"{path}: {len(tops)} top cells, one expected")
    return layout, tops[0]
