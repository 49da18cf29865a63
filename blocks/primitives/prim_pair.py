"""Matched pair test instance"""

from pathlib import Path

import klayout.db as db

from hyatherm import draw
from hyatherm.primitives import pair
from hyatherm.rules import rings

import common

PARAMS = Path(__file__).with_suffix(".json")
STRAP = 1.0


def draw_cell(layout):
    settings = common.params(PARAMS)
    top = layout.create_cell("prim_pair")
    core = pair.draw(layout, settings)
    rings.tag(top.insert(db.DCellInstArray(core.cell_index(), db.DTrans())), "pair")
    extent = core.dbbox()

    # Close the p-ring around the whole pair, clear of it, and strap the pair's rail down to the ring
    box = [extent.left - common.MARGIN, extent.bottom - common.MARGIN, extent.right + common.MARGIN,
           extent.top + common.MARGIN]
    common.enclose(top, "p", settings["rail"], box, implant="nsdm")
    rail = draw.port(core, settings["rail"], metal="met1")
    middle = rail.center().x
    draw.rect(top, "met1", middle - STRAP / 2, box[1] - common.OVERLAP, middle + STRAP / 2, rail.top)

    # Pin the tracks in the top cell
    for net in pair.NETS:
        common.pin_track(top, core, db.DCplxTrans(), net)
    return top


def netlist():
    settings = common.params(PARAMS)
    ports = " ".join(pair.NETS + (settings["rail"],))
    return pair.netlist(settings) + f".subckt prim_pair {ports}\nXpair {ports} {settings['name']}\n.ends\n"
