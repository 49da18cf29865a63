"""Ratioed mirror test instance"""

from pathlib import Path

from hyatherm import draw
from hyatherm.primitives import mirror

import common

PARAMS = Path(__file__).with_suffix(".json")


def draw_cell(layout):
    settings = common.params(PARAMS)
    top = layout.create_cell("prim_mirror")
    row = mirror.draw(layout, settings)
    trans = common.place(top, row)
    extent = trans * row.dbbox()

    # Close the p-ring on the row's rail stubs, which end at the top of the row
    rail_top = draw.port(row, settings["rail"], trans, "met1").top
    box = [extent.left - common.MARGIN, extent.bottom - common.MARGIN, extent.right + common.MARGIN,
           rail_top - common.OVERLAP]
    common.enclose(top, "p", settings["rail"], box, implant="nsdm")
    for net in settings["tracks"]:
        common.pin_track(top, row, trans, net)
    return top


def netlist():
    settings = common.params(PARAMS)
    row = mirror.netlist(settings)
    ports = " ".join(settings["tracks"] + [settings["rail"]])
    return row + f".subckt prim_mirror {ports}\nXrow {ports} {settings['name']}\n.ends\n"
