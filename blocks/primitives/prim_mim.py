"""MIM array test instance"""

from pathlib import Path

from hyatherm.primitives import mim

import common

PARAMS = Path(__file__).with_suffix(".json")
TOP = "prim_mim"


def draw_cell(layout):
    settings = common.params(PARAMS)
    top = layout.create_cell(TOP)
    array = mim.draw(layout, settings)
    trans = common.place(top, array)

    # Pin the top plates on the met4 bus and the bottom plates on the met3 bus
    top_net, bottom_net = mim.nets(settings)
    common.pin_track(top, array, trans, top_net, "met4")
    common.pin_track(top, array, trans, bottom_net, "met3")
    return top


def netlist():
    settings = common.params(PARAMS)
    ports = " ".join(mim.nets(settings))
    return mim.netlist(settings) + f".subckt {TOP} {ports}\nXarray {ports} {settings['name']}\n.ends\n"
