"""Row of single devices"""

import pytest

from hyatherm import BuildError, draw, magic
from hyatherm.primitives import row

import layout_nets


def params(**extra):
    devices = [
        {"name": "Ma", "model": "nfet_01v8", "w": 1.0, "l": 1.0, "drain": "d", "gate": "g", "source": "s"},
        {"name": "Mb", "model": "nfet_01v8", "w": 4.0, "l": 2.0, "drain": "g", "gate": "g", "source": "vss"},
        {"name": "Mdummy", "model": "nfet_01v8", "w": 2.0, "l": 0.5, "dummy": True},
    ]
    return {"name": "row", "rail": "vss", "tracks": ["s", "g", "d", "vss"], "devices": devices} | extra


def test_row_places_each_device_at_its_own_size():
    print("a row of two devices and a dummy places three cells of the sizes asked")
    layout = draw.new_layout()
    cell = row.draw(layout, params())
    placed = sorted(instance.cell.name for instance in cell.each_inst())
    wanted = sorted(magic.name_of(magic.parameters(device["model"], device["w"], device["l"]))
                    for device in params()["devices"])
    assert placed == wanted
    found = layout_nets.devices(cell)
    assert [(model, w, l) for model, w, l, *_ in found] == [("nfet_01v8", 1.0, 1.0), ("nfet_01v8", 4.0, 2.0),
                                                           ("nfet_01v8", 2.0, 0.5)]

    print("each contact reaches its own track, and the dummy sits on the rail")
    assert [tuple(device[5:]) for device in found] == [("d", "g", "s"), ("g", "g", "vss"), ("vss", "vss", "vss")]

    print("its netlist holds the same devices")
    lines = [line.split() for line in row.netlist(params()).splitlines() if line.startswith("X")]
    assert [line[1:5] for line in lines] == [["d", "g", "s", "vss"], ["g", "g", "vss", "vss"], ["vss"] * 4]
    assert [line[6:8] for line in lines] == [["L=1", "W=1"], ["L=2", "W=4"], ["L=0.5", "W=2"]]


def test_row_refuses_a_net_without_a_track():
    print("a net with no track is refused in one line")
    with pytest.raises(BuildError, match="row row: no track is given for d") as error:
        row.draw(draw.new_layout(), params(tracks=["s", "g", "vss"]))
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("widths", [(0.5, 5.0), (5.0, 0.5)])
def test_row_takes_unequal_widths_both_ways_round(widths):
    print(f"devices of W {widths[0]:g} and {widths[1]:g} um share a bottom edge and reach their tracks")
    devices = [{"name": f"M{index}", "model": "pfet_01v8", "w": w, "l": 1.0, "drain": f"d{index}", "gate": f"g{index}",
                "source": "s"} for index, w in enumerate(widths)]
    layout = draw.new_layout()
    cell = row.draw(layout, {"name": "unequal", "rail": "vdd", "tracks": ["s", "g0", "d0", "g1", "d1"],
                             "devices": devices})
    found = layout_nets.devices(cell)
    assert [w for _, w, *_ in found] == list(widths)
    assert found[0][4].bottom == found[1][4].bottom
    assert [tuple(device[5:]) for device in found] == [("d0", "g0", "s"), ("d1", "g1", "s")]
