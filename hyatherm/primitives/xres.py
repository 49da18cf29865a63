"""Segmented xhigh_po resistor"""

import klayout.db as db

from hyatherm import BuildError
from hyatherm import draw as shapes
from hyatherm import kit, magic

# Poly to poly, as the generator spaces its own nx segments (res_spacing in sky130A.tcl)
SPACING = 0.48
WIDTHS = {"res_xhigh_po_0p35": 0.35, "res_xhigh_po_0p69": 0.69, "res_xhigh_po_1p41": 1.41}


def width(params):
    if params["model"] not in WIDTHS:
        raise BuildError(f"xres {params['name']}: {params['model']} is not an xhigh_po model ({', '.join(WIDTHS)})")
    return WIDTHS[params["model"]]


def count(params):
    segments = int(params["count"])
    if segments < 1:
        raise BuildError(f"xres {params['name']}: count must be positive")
    return segments


def ports(params):
    return [params["a"], params["b"], params["body"]]


def device(layout, params):
    # The project's p-tap ring stands in for the generator's own guard ring
    return magic.place(layout, params["model"], width(params), params["l"], guard=0)


def contacts(cell):
    """(bottom, top) met1 boxes of one generated segment."""
    found = cell.layout().find_layer(*kit.LAYERS["met1"])
    pieces = [] if found is None else sorted((shape.dbox for shape in cell.shapes(found).each()), key=lambda box: box.bottom)
    if len(pieces) != 2 or pieces[0].top >= pieces[1].bottom:
        raise BuildError(f"{cell.name} is not one segment with metal on both ends")
    return pieces[0], pieces[1]


def pitch(layout, params):
    cell = device(layout, params)
    found = layout.find_layer(*kit.LAYERS["poly"])
    poly = [shape.dbox for shape in cell.shapes(found).each()] if found is not None else []
    if len(poly) != 1:
        raise BuildError(f"{cell.name} holds {len(poly)} poly bodies, not one")
    return kit.snap(poly[0].width() + params.get("spacing", SPACING))


def ends(params):
    """Side ('bottom' or 'top') of each segment where the current enters and where it leaves."""
    return [("bottom", "top") if k % 2 == 0 else ("top", "bottom") for k in range(count(params))]


def draw(layout, params):
    segment = device(layout, params)
    bottom, top = contacts(segment)
    step = pitch(layout, params)
    cell = layout.create_cell(params["name"])
    sides = ends(params)

    # Place the segments side by side
    pads = []
    for k in range(len(sides)):
        x = kit.snap(k * step)
        cell.insert(db.DCellInstArray(segment.cell_index(), db.DTrans(x, 0.0)))
        pads.append({"bottom": bottom.moved(x, 0.0), "top": top.moved(x, 0.0)})

    # Close the implant gaps between segments, which are narrower than its spacing rule
    found = layout.find_layer(*kit.LAYERS["psdm"])
    for implant in ([] if found is None else [shape.dbox for shape in segment.shapes(found).each()]):
        shapes.rect(cell, "psdm", implant.left, implant.bottom, implant.right + (len(sides) - 1) * step, implant.top)

    # Join each segment's far end to the next one's near end
    for k in range(len(sides) - 1):
        here, after = pads[k][sides[k][1]], pads[k + 1][sides[k + 1][0]]
        shapes.rect(cell, "met1", here.left, here.bottom, after.right, here.top)

    # Label the two ends on metal of this cell
    for net, piece in ((params["a"], pads[0][sides[0][0]]), (params["b"], pads[-1][sides[-1][1]])):
        shapes.fill(cell, "met1", piece)
        shapes.label(cell, "met1", net, piece.center().x, piece.center().y)
    return cell


def netlist(params):
    model, length, segments = params["model"], params["l"], count(params)
    width(params)
    nodes = [params["a"]] + [f"{params['name']}_n{k}" for k in range(1, segments)] + [params["b"]]
    lines = [f".subckt {params['name']} {' '.join(ports(params))}"]
    for k in range(segments):
        lines.append(f"X{params['name']}_{k + 1} {nodes[k]} {nodes[k + 1]} {params['body']} "
                     f"sky130_fd_pr__{model} l={length:g} mult=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
