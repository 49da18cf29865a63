"""Series stack test instance"""

from pathlib import Path

from hyatherm import draw
from hyatherm.primitives import stack

import common

PARAMS = Path(__file__).with_suffix(".json")


def draw_cell(layout):
    settings = common.params(PARAMS)
    top = layout.create_cell("prim_stack")
    chain = stack.draw(layout, settings)
    trans = common.place(top, chain)
    extent = trans * chain.dbbox()

    # Close the p-ring and run the bottom end out to its side
    box = [extent.left - common.MARGIN, extent.bottom - common.MARGIN, extent.right + common.MARGIN,
           extent.top + common.MARGIN]
    common.enclose(top, "p", settings["bottom"], box, implant="nsdm")
    end = draw.port(chain, settings["bottom"], trans, "met1")
    draw.rect(top, "met1", end.left, end.bottom, box[2] + common.OVERLAP, end.top)
    common.pin_track(top, chain, trans, settings["gate"])
    common.pin_track(top, chain, trans, settings["top"], "met1")
    return top


def netlist():
    settings = common.params(PARAMS)
    ports = f"{settings['top']} {settings['gate']} {settings['bottom']}"
    return stack.netlist(settings) + f".subckt prim_stack {ports}\nXchain {ports} {settings['name']}\n.ends\n"
