"""Rings and pins shared by the test instances"""

import json

import klayout.db as db

from hyatherm import draw, kit
from hyatherm.primitives import ring

MARGIN = 0.6
OVERLAP = 0.1


def params(path):
    return json.loads(kit.existing(path, "parameter file").read_text())


def place(top, cell, x=0.0, y=0.0):
    trans = db.DTrans(kit.snap(x), kit.snap(y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return db.DCplxTrans(trans)


def enclose(top, kind, net, box, implant=None, bars=()):
    """Close a tap ring around a box of the top cell, fill its inside with the implant and pin its bottom side."""
    box = [kit.snap(value) for value in box]
    settings = {"name": f"{top.name}_{kind}ring", "kind": kind, "box": box, "net": net, "bars": list(bars)}
    place(top, ring.draw(top.layout(), settings))
    for piece in ring.fills(settings) if implant else []:
        draw.rect(top, implant, *piece)
    bottom = ring.sides(*box, ring.WIDTH)[0]
    draw.pin(top, "met1", net, draw.box(box[0], bottom[1], box[0] + 2.0, bottom[3]))
    return settings


def pin_track(top, cell, trans, net, metal="met2"):
    """Pin a net on the left end of the piece of metal that carries its label in a placed cell."""
    piece = draw.port(cell, net, trans, metal)
    draw.pin(top, metal, net, draw.box(piece.left, piece.bottom, min(piece.right, piece.left + 1.0), piece.top))
