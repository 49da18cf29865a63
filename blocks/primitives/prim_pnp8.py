"""1:8 PNP array test instance"""

from pathlib import Path

import klayout.db as db

from hyatherm import draw
from hyatherm.primitives import pnp, ring
from hyatherm.rules import rings

import common

PARAMS = Path(__file__).with_suffix(".json")
TOP = "prim_pnp8"
PIN_LENGTH = 1.0


def draw_cell(layout):
    settings = common.params(PARAMS)
    top = layout.create_cell(TOP)
    array = pnp.draw(layout, settings)
    instance = top.insert(db.DCellInstArray(array.cell_index(), db.DTrans()))
    rings.tag(instance, "pnp8")
    extent = array.dbbox()

    # Close the p-ring around the array; its own psdm edge stays clear of the ring's implant
    box = [extent.left - common.MARGIN, extent.bottom - common.MARGIN, extent.right + common.MARGIN,
           extent.top + common.MARGIN]
    ports = settings["ports"]
    common.enclose(top, "p", ports["c"], box)

    # Carry e1, e8 and the base over the ring's top side on met2 and pin them beyond it
    outside = box[3] + ring.WIDTH + PIN_LENGTH
    for key in ("e1", "e8", "b"):
        track = draw.port(array, ports[key], metal="met2")
        shape = draw.rect(top, "met2", track.left, track.top - 0.01, track.right, outside)
        draw.pin(top, "met2", ports[key], draw.box(shape.left, outside - PIN_LENGTH, shape.right, outside))
    return top


def netlist():
    settings = common.params(PARAMS)
    names = settings["ports"]
    ports = " ".join(names[key] for key in ("e1", "e8", "b", "c"))
    return pnp.netlist(settings) + f".subckt {TOP} {ports}\nXarray {ports} {settings['name']}\n.ends\n"
