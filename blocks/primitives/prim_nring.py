"""n-tap ring test instance"""

from pathlib import Path

from hyatherm.primitives import mirror

import common

PARAMS = Path(__file__).with_suffix(".json")
KIND, IMPLANT, TOP = "n", "psdm", "prim_nring"


def draw_cell(layout):
    settings = common.params(PARAMS)
    top = layout.create_cell(TOP)
    device = mirror.draw(layout, settings)
    trans = common.place(top, device)
    extent = trans * device.dbbox()

    # Close the ring around the device, which it ties by its body alone
    box = [extent.left - common.MARGIN, extent.bottom - common.MARGIN, extent.right + common.MARGIN,
           extent.top + common.MARGIN]
    common.enclose(top, KIND, settings["rail"], box, implant=IMPLANT)
    for net in settings["tracks"]:
        common.pin_track(top, device, trans, net)
    return top


def netlist():
    settings = common.params(PARAMS)
    ports = " ".join(settings["tracks"] + [settings["rail"]])
    return mirror.netlist(settings) + f".subckt {TOP} {ports}\nXdevice {ports} {settings['name']}\n.ends\n"
