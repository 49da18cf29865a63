"""Segmented xhigh_po resistor test instance"""

from pathlib import Path

from hyatherm.primitives import xres

import common

PARAMS = Path(__file__).with_suffix(".json")
TOP = "prim_xres"


def draw_cell(layout):
    settings = common.params(PARAMS)
    top = layout.create_cell(TOP)
    chain = xres.draw(layout, settings)
    trans = common.place(top, chain)
    extent = trans * chain.dbbox()

    # Close the p-ring, which is the body of every segment
    box = [extent.left - common.MARGIN, extent.bottom - common.MARGIN, extent.right + common.MARGIN,
           extent.top + common.MARGIN]
    common.enclose(top, "p", settings["body"], box)
    for net in (settings["a"], settings["b"]):
        common.pin_track(top, chain, trans, net, "met1")
    return top


def netlist():
    settings = common.params(PARAMS)
    ports = " ".join(xres.ports(settings))
    return xres.netlist(settings) + f".subckt {TOP} {ports}\nXchain {ports} {settings['name']}\n.ends\n"
