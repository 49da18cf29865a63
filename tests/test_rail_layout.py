"""Rail cell of the sensor block"""

import copy
import importlib.util
import json
from pathlib import Path

import pytest

from hyatherm import BuildError, draw, magic, schematic

ROOT = Path(__file__).resolve().parent.parent
NETS = ("vdd", "vss", "rg", "rail")


def rail():
    spec = importlib.util.spec_from_file_location("rail", ROOT / "blocks/tsense/rail.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sizing():
    return schematic.section(schematic.load_sizing(ROOT / "blocks/tsense/sizing.json"), "cores")["devices"]


@pytest.fixture(scope="module")
def cell():
    print("drawing tsense_rail from the cores' sizing")
    layout = draw.new_layout()
    yield rail().draw(layout, sizing())


def placed_devices(top):
    """(model, w, l) of every generated device placed at any depth, read from the cache's parameters."""
    found = {}
    walk = top.begin_instances_rec()
    while not walk.at_end():
        name = walk.inst_cell().name
        if name.split("_")[0] in ("nfet", "pfet"):
            params = json.loads((magic.CACHE / f"{name}.json").read_text())
            key = (params["model"], params["w"], params["l"])
            found[key] = found.get(key, 0) + 1
        walk.next()
    return found


def test_rail_places_every_segment_at_its_size(cell):
    print("the cell places the segments of Mnat and Mhv, each at the sizing's W and L")
    devices = sizing()
    wanted = {(devices[key]["model"], devices[key]["w"], devices[key]["l"]): devices[key]["segments"]
              for key in ("Mnat", "Mhv")}
    assert {model for model, _, _ in wanted} == {"nfet_03v3_nvt", "pfet_01v8_hvt"}
    assert placed_devices(cell) == wanted


def test_rail_ports_are_met2_tracks_from_the_left_edge(cell):
    print("vdd, vss, rg and rail each leave on one 0.4 um met2 track that starts on the left edge")
    box = cell.dbbox()
    labels = draw.ports(cell)
    assert set(labels) == set(NETS)
    heights = []
    for net in NETS:
        assert [metal for metal, _ in labels[net]] == ["met2"], net
        track = labels[net][0][1]
        assert abs(track.left - box.left) < 1e-6, net
        assert abs(track.height() - 0.4) < 1e-6 and track.width() > track.height(), net
        heights.append(track.center().y)
    heights.sort()
    assert all(upper - lower >= 0.8 - 1e-6 for lower, upper in zip(heights, heights[1:]))

    print("nothing is drawn on met3 or above")
    for name in ("via2", "met3", "via3", "met4"):
        assert draw.region(cell, name).is_empty(), name


def test_rail_well_stays_inside_the_box(cell):
    print("the rg n-well stays at least 1.5 um inside the cell's box on every side")
    well = draw.region(cell, "nwell").bbox().to_dtype(draw.DBU)
    box = cell.dbbox()
    assert min(well.left - box.left, box.right - well.right, well.bottom - box.bottom, box.top - well.top) >= 1.5 - 1e-6


@pytest.mark.parametrize("garble", ["entry", "segments"])
def test_garbled_sizing_fails_in_one_line(garble):
    print(f"a sizing without the Mnat {garble} stops with one line")
    devices = copy.deepcopy(sizing())
    if garble == "entry":
        del devices["Mnat"]
    else:
        del devices["Mnat"][garble]
    with pytest.raises(BuildError, match="Mnat") as error:
        rail().draw(draw.new_layout(), devices)
    assert "\n" not in str(error.value)
